# daematchsense datasheet

daematchsense is a 16-entry by 16-bit NOR ternary CAM search macro for SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 100 C). A search compares a 16-bit key with every stored entry at once and returns the lowest-index matching entry and a hit flag. Searches run at 200 MHz, one per 5 ns cycle, and the result of a search is registered on the rising clock edge that follows its evaluation. Entries hold 1, 0 or don't care in each bit, and an entry can be switched off.

The match lines use early predict-and-terminate precharge. Each line charges through a current-limited PMOS source that is weaker than one compare stack. A replica line, as heavy as the heaviest real line, times a predict strobe. Every line that is still below its own trip inverter's threshold at that strobe is judged a miss and has its source cut, so a missing line never swings to the rail. Each line then has its own StrongARM sense amplifier, which compares it with the reference VREF.

The macro is simulated with its drawn match-line slices, extracted with their wiring capacitance, in every bench of the sign-off configuration (signoff/daematchsense.toml). The figures below come from the clean-clone CI run of commit 52d4432, with the extracted slice in every transistor bench, unless a table or row names another run. The whole table of a CI run on the extracted slice is left in `build/signoff/daematchsense/spec/table.md`. The section on open figures states what is unmet.

## Block diagram

```
 KEY[15:0] ------> sl_drv x16 ----> SL, SLB ---------------------------+
 WDX, WDY[15:0] -> bl_drv x32 ----> BLX, BLXB, BLY, BLYB --------------+
 WL_SEL[15:0] ---> wl_drv x16 ----> WL --------------------------------+
                                                                       v
 CLK -----> timing_gen --RST, PRE, PREDICT, SAE--+    16 rows of 16 tcam_cell
              ^ TRIP                             |            | ML[15:0]
              +--- replica row + ml_slice -------+            v
 ml_bias --VBP------------------------------> ml_slice x16 --MATCH[15:0]--> tcam_prienc --> HIT, ADDR[3:0]
 VREF (pin) --------------------------------------^
```

| Block | Contents |
| --- | --- |
| tcam_cell | Two 6T cells (X and Y) on one word line, and two series compare stacks on the match line |
| ml_ctrl | Reset NMOS, mirrored PMOS source with its switch, skewed trip inverter, predict latch |
| ml_sa | StrongARM latch with an lvt input pair in ABBA, NAND SR latch, output buffer; held off while its line is cut, which then reads a miss at SAE |
| ml_slice | ml_ctrl and ml_sa of one line, drawn in Magic |
| replica row | 16 dummy cells of a matching entry, extra load, and its own ml_slice |
| ml_bias | Replica compare stack into diode units, VBP decoupled by 1.2 pF |
| timing_gen | Clock buffer, reset pulse, PRE, predict strobe, SAE |
| wl_drv, bl_drv, sl_drv | Inverter chains |
| tcam_prienc | Registered lowest-index priority encoder with hit flag (SystemVerilog) |

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| CLK | input | Search clock, 200 MHz, high for 45% to 55% of the period, held low during write slots, which start only after the last search's result is registered |
| KEY[15:0] | input | Search key, valid within 0.3 ns after CLK rises |
| VREF | input | Sense reference, 0.5 VDD, from a source of up to 2 kOhm |
| WL_SEL[15:0] | input | One-hot write row select, a pulse of at least 1.5 ns |
| WDX[15:0], WDY[15:0] | input | Write data of the X and Y planes |
| MATCH[15:0] | output | Latched sense result of each line |
| HIT, ADDR[3:0] | output | Registered on the rising edge after evaluation, not valid on the first rising edge after a write slot |
| VDD, VDDT, VSS | supply | 1.62 to 1.98 V. VDDT feeds timing_gen alone. |

| Stored bit | X | Y | Matches key bit |
| --- | --- | --- | --- |
| 1 | 1 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| don't care | 0 | 0 | 0 and 1 |
| entry off | 1 | 1 | neither |

## Search and write cycles

CLK rising starts a search. A reset pulse empties every match line and clears PREDICT one stage ahead of RST, so that no predict latch can still be set when RST ends. The same pulse clears the strobe inside timing_gen, so PREDICT cannot rise again before the replica line has crossed its trip point. PRE follows the pulse and turns the sources on, 0.69 ns after CLK rises at tt. When the replica line passes its trip inverter, PREDICT fires about 0.3 ns later at tt, and every line still below its own trip point is cut. SAE rises once CLK is low and the strobe has fired. Each sense amplifier compares its line with VREF, and MATCH holds the decision until the next evaluation unless a write slot comes first. The encoder registers MATCH on the next rising edge, and its setup time (0.36 ns for dfxtp_1 from the kit's Liberty) is taken off the time that MATCH is given.

| Timing figure | tt, 27 C | ss_cold, 0 C |
| --- | --- | --- |
| CLK falling to MATCH, one-bit miss, 50% duty | 0.746 ns | 1.678 ns |
| The same, 45% duty | 0.752 ns | 1.944 ns |
| The same, 55% duty | 0.746 ns | 1.434 ns |
| PREDICT low before RST falls | 249 ps | 405 ps |
| Highest PREDICT from its clear until the replica crosses its trip point | 0.9% of VDD | 0.7% of VDD |
| Replica line below 10% of VDD before RST falls | 221 ps | 343 ps |

The table comes from `signoff sim` of the slice bench at tt and at ss_cold on commit 916dd23, whose circuit is that of the CI run of commit 52d4432, and its delays at ss_cold equal those of that run. Every row over the five corners and at 0 and 100 C is in the Results table of the README.

At tt SAE follows CLK falling. At ss_cold the strobe comes after CLK falls and SAE follows it through the SAE NAND, so a shorter high phase adds its shortfall to the delay from CLK falling. CLK may be high for 45% to 55% of the period, and the slice bench searches at both ends of that range. With mismatch, the one-bit-miss delay at ss_cold, 0 C and 45% duty goes over 2.0 ns on some samples of the present circuit. The 2.0 ns rows are met with nominal devices, with 56 ps to spare at 45% duty. The spread of the replica's strobe under mismatch adds one for one to that delay, because SAE follows the strobe there. No bench of the project measures this delay under mismatch. On an earlier circuit, before a cut line's sense amplifier was held off and the RST driver was widened, `signoff sim` of the slice bench at ss_cold and 0 C with 45% duty gave 1.958 ns nominal, 2.075 ns with the replica's source units (11 mV) and trip inverter (10 mV on the NMOS, 33 mV on the PMOS) weak by DC sources in series with their gates, and 2.024 ns with the slice extracted with wire resistance (doc/notes/eval_delay_duty.md).

Writes use 2.5 ns slots with CLK held low, after the last search's result is registered. WL_SEL selects one row, and WDX and WDY drive its X and Y bit lines. A write that turns a matched entry into a miss can take its MATCH low before the next rising edge, because the predict latch stays open while PREDICT is high and a cut line's MATCH is forced low through the whole low phase. The result registered on the first rising edge after a write slot is therefore not valid. No bench of the project writes after a search. The search bench writes the complement of the table first and then the table, and every one of the 512 storage nodes holds the table at every corner.

## Electrical figures

From the clean-clone CI run of commit 52d4432 (`.ci/run`, signoff/daematchsense.toml), with the extracted slice. Delay and margins come from the slice bench, which searches a preset table eight times (match, one-bit miss on the weakest column beside the heaviest matched line, match, a line that comes from a 16-bit miss with KEY 0.3 ns late, then the first two again with CLK high for 45% and for 55% of the period).

| Corner | Process, VDD, passives | Delay 0 C (ns) | Delay 100 C (ns) | Sense margin (mV) | Miss peak (V) | Power (mW) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | tt, 1.80 V, 27 C | 0.742 | 0.761 | 1452 | 0.359 | 2.629 |
| ss_cold | ss, 1.62 V, 0 C, high | 1.678 | 1.571 | 1073 | 0.242 | 2.500 |
| ff_hot | ff, 1.98 V, 100 C, low | 0.560 | 0.584 | 1910 | 0.508 | 3.379 |
| sf_hot | sf, 1.62 V, 100 C | 0.933 | 0.888 | 996 | 0.321 | 2.077 |
| fs_hot | fs, 1.98 V, 100 C | 0.637 | 0.680 | 1588 | 0.504 | 3.316 |
| Limit | | at most 2.0 | at most 2.0 | at least 200 | at most 0.9 | at most 3 at tt |

Every one of these runs decided 128 of 128 in the slice bench and answered 16 of 16 keys in the search bench. The delay is at 50% duty; at 45% it is at most 1.944 ns (ss_cold, 0 C) and at 55% at most 1.434 ns. The specification states power at tt only; the other corners are printed by the same bench. With the schematic slice (CI run of commit 7cc79e3) the delay was 1.459 ns at ss_cold and 0 C and the power 2.37 mW at tt. With the drawn slice and the timing_gen of commit d7caa4f they were 1.538 ns and 2.993 mW, before the MATCH wire of the west stack and the narrower SAE NAND. Before a cut line's sense amplifier was held off they were 1.686 ns and 2.986 mW (CI run of commit 87561ee).

Delay is CLK falling to MATCH of the one-bit miss. The sense margin is the full-match line minus the one-bit-miss line at SAE, with the leakiest matched pattern, at the corner's own temperature (ss_cold at 100 C gives 934 mV). The miss peak is the highest voltage of a mismatched line during precharge.

| Figure | Value | Run |
| --- | --- | --- |
| Search keys answered right | 16 of 16 at every corner, 512 of 512 storage nodes | search bench, CI |
| Power, 200 MHz searches, keys toggling 8.6 bits a search | 2.629 mW at tt (limit 3 mW), timing_gen 0.509 mW | search bench, CI |
| Power of the IP, the search deck and the routed encoder (0.293 mW) | 2.922 mW at tt (project row 2.7 mW, missed) | flow bench, CI |
| Power of the IP, every key the complement of the one before | 2.990 mW at tt | make search-complement (doc/notes/power_drawn.md) |
| Sense amplifier offset, 30 fixed seeds, line driven through 5 kOhm onto 50 fF | sigma 6.04 mV at tt (limit 8 mV, stretch 5 mV missed), mean +8.14 mV (project row, 3 mV, missed) | offset bench, CI |
| Matched line above its trip at PREDICT | at least 508 mV (ss_cold at 100 C) | slice bench, CI |
| Matched line above the level where its own TRIP fell, at PREDICT | at least 332 mV (ss_cold at 100 C), project row 288 mV | slice bench, CI |
| One-bit miss below its trip at PREDICT | at least 204 mV (ff_hot at 100 C) | slice bench, CI |
| Heaviest matched line above VREF at SAE | at least 411 mV (ss_cold at 100 C), project row 263 mV | slice bench, CI |
| Drawn slice | 50.75 x 9.925 um, 503.7 um2, 96.7 fF of wiring | signoff/ml_slice.toml, extracted layout |

![Delay and margins against corner](corners.png)

The corner plot and the offset histogram are drawn by `doc/plots/datasheet_data.tcl` with `corners.gp` and `offset.gp` from the CI run of commit d7caa4f (extracted slice), and the slice waveforms by `slice_waveforms.gp` from the same run's slice bench at tt. They have not been drawn again from the present circuit.

![Offset of 30 samples](offset_tt.png)

![Slice bench at tt](slice_tt.png)

## Energy per search

A line that the predict latch has cut no longer fires its sense amplifier; its MATCH is written low at SAE. The split of the drawn macro's power by part, and the changes that brought it from 2.986 to 2.629 mW at tt, are in doc/notes/power_drawn.md.

Against a conventional precharge-high controller on the same array, search sequence and sense amplifiers (`make energy-compare` on the schematic of commit 12de2f2, tt, nominal devices), the bench's part of this macro costs 9.44 pJ a search and the conventional one 8.14 pJ (0.86 of it). A cut line costs 1.001 of a matched line with its controller alone and 1.008 with its own sense amplifier, which misses the target of 0.75 by 0.251 and 0.258.

## Mismatch and crossings

From `make predict-margin-drawn` on commit 14476a4 (doc/predict_margin.md), 30 fixed-seed samples of a reduced macro with every device drawn, with the drawn slice extracted. The dynamic margin counts the trip inverter's lag: it is the matched line at PREDICT above the level at which its own TRIP fell.

| Corner | Matched line above its trip at PREDICT, mean and sigma (mV) | Dynamic margin, mean and sigma (mV) | Matched line above VREF at SAE, mean and sigma (mV) | One-bit miss below its trip, mean and sigma (mV) | Wrong MATCH |
| --- | --- | --- | --- | --- | --- |
| ss_cold (0 C) | 504, 37 | 330, 35 | 461, 37 | 456, 18 | 0 of 1920 |
| ss_hot (100 C) | 479, 33 | 307, 29 | 397, 34 | 338, 25 | 0 of 1920 |
| sf_hot | 536, 26 | 348, 23 | 625, 33 | 277, 17 | 0 of 1920 |
| ff_hot | 625, 27 | 425, 26 | 985, 2 | 194, 22 | 0 of 1920 |

Mean minus five sigma stays above zero for every margin at each corner, and is thinnest for the dynamic margin at ss (157 mV at 0 C, 161 mV at 100 C). The slice bench also ran once at each crossing of the specification's ranges (ss at 0 and 100 C, ff at 1.62 V and 100 C, ff at 0 C, ff with high passives), on the schematic and with the drawn slice, with the timing_gen of commit d7caa4f (doc/crossings.md). Every figure held its row at every crossing; the least PREDICT clear was 135 ps (ff_hot_high) and the least sense margin 749 mV (ss_hot). The crossings have not been run on the present circuit.

## Model against transistors

The real-number model (model/tcam_model.sv, doc/model.md) solves every line in closed form from block runs that its bench makes at the corner, and drives the RTL encoder. The model writes a cut line's MATCH low after SAE, as the circuit does, and cuts each line against the level at which a rising line's TRIP falls. The model bench at tt, with the extracted slice, gave a one-bit-miss delay of 0.7047 ns against 0.7051 ns on the transistors (0.06%, limit 15%) and the same hit flag and address for 16 of 16 keys (CI run of commit 52d4432). At ss_cold (`make model-ss`, schematic) the error is 6.21%, with 16 of 16 keys alike, because the model's PREDICT comes about 80 ps late. The model_random bench's short run of 10,000 fixed-seed searches over random tables, with the offset, trip point and source current drawn from their measured spreads, gave no missed and no false hit.

| Offset scale | Missed hits | False hits |
| --- | --- | --- |
| 1 | 0 | 0 |
| 2 | 0 | 0 |
| 3 | 20 | 0 |
| 5 | 3,978 | 2 |

The long run (`make model-long`, one million searches a scale, seed 1, parameters from the schematic bench at tt) shows the first errors at three times the measured offsets.

![Model against transistors](model_trace.png)

The plot is drawn by `doc/plots/model_trace.gp` from the model bench of the CI run of commit d7caa4f at tt, with the extracted slice (line 0, search 2, a one-bit miss after a match).

## Encoder

| Figure | Result | Run |
| --- | --- | --- |
| Match vectors against the reference, reset in the middle | 65,536 checked, 0 mismatches | benches/prienc_tb.sv, Icarus |
| Output bits unknown after reset | 0 | benches/prienc_reset_tb.sv, Icarus |
| Router markers and antenna nets | 0 | flow/run.tcl, sky130hd at 200 MHz |
| Worst setup and hold slack, 5% derate | 1.009 ns and 0.741 ns, both at the slow corner | flow/run.tcl (doc/flow.md) |
| Power at tt, 200 MHz, the search table's MATCH activity | 0.293 mW | flow/run.tcl, OpenROAD report_power on the typical library |

## Open figures

- The delay stretch of 1.5 ns is missed (1.678 ns at ss_cold and 0 C).
- Offset sigma misses its 5 mV stretch (6.04 mV). The mean offset of the drawn slice is +8.1 mV, against 3 mV in the row `offset_mean`, which is pending (doc/notes/offset_mean.md). Both hold for the offset bench's drive (a 5 x 5 um MIM capacitor through 5 kOhm). A line held only by its current source, as in the macro, takes more of the latch's kickback, so its offset mean and sigma are larger.
- The IP draws 2.92 mW at tt, the search bench's 2.629 mW and the encoder's 0.293 mW, against 2.7 mW in the row `ip_power`, which is pending. With every key the complement of the one before it draws 2.990 mW (doc/notes/power_drawn.md).
- The one-bit-miss delay at ss_cold, 0 C and 45% duty goes over 2.0 ns on some mismatch samples, and no bench measures it under mismatch (Search and write cycles). The rows are judged on the capacitance-only extraction.
- A cut line costs 1.0 of a matched line, and a conventional precharge-high design of the same array drew 14% less energy in the energy bench (doc/energy.md).
