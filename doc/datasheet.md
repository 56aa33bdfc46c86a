# daematchsense datasheet

daematchsense is a 16-entry by 16-bit NOR ternary CAM search macro for SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 100 C). A search compares a 16-bit key with every stored entry at once and returns the lowest-index matching entry and a hit flag. Searches run at 200 MHz, one per 5 ns cycle, and the result of a search is registered on the rising clock edge that follows its evaluation. Entries hold 1, 0 or don't care in each bit, and an entry can be switched off.

The match lines use early predict-and-terminate precharge. Each line charges through a current-limited PMOS source that is weaker than one compare stack. A replica line, as heavy as the heaviest real line, times a predict strobe. Every line that is still below its own trip inverter's threshold at that strobe is judged a miss and has its source cut, so a missing line never swings to the rail. Each line then has its own StrongARM sense amplifier, which compares it with the reference VREF.

The macro is simulated with its drawn match-line slices, extracted with their wiring capacitance, in every bench of the sign-off configuration (signoff/daematchsense.toml). The per-corner table below holds the figures of the schematic slice from the clean-clone CI run of commit 7cc79e3, kept for comparison, and the rows of the extracted slice from the runs named beside them. The whole table of a CI run on the extracted slice is left in `build/signoff/daematchsense/spec/table.md`. The section on open figures states what is unmet.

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
| ml_sa | StrongARM latch with an lvt input pair in ABBA, NAND SR latch, output buffer |
| ml_slice | ml_ctrl and ml_sa of one line, drawn in Magic |
| replica row | 16 dummy cells of a matching entry, extra load, and its own ml_slice |
| ml_bias | Replica compare stack into diode units, VBP decoupled by 1.2 pF |
| timing_gen | Clock buffer, reset pulse, PRE, predict strobe, SAE |
| wl_drv, bl_drv, sl_drv | Inverter chains |
| tcam_prienc | Registered lowest-index priority encoder with hit flag (SystemVerilog) |

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| CLK | input | Search clock, 200 MHz, high for 45% to 55% of the period, held low during writes |
| KEY[15:0] | input | Search key, valid within 0.3 ns after CLK rises |
| VREF | input | Sense reference, 0.5 VDD, from a source of up to 2 kOhm |
| WL_SEL[15:0] | input | One-hot write row select, a pulse of at least 1.5 ns |
| WDX[15:0], WDY[15:0] | input | Write data of the X and Y planes |
| MATCH[15:0] | output | Latched sense result of each line |
| HIT, ADDR[3:0] | output | Registered on the rising edge after evaluation |
| VDD, VDDT, VSS | supply | 1.62 to 1.98 V. VDDT feeds timing_gen alone. |

| Stored bit | X | Y | Matches key bit |
| --- | --- | --- | --- |
| 1 | 1 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| don't care | 0 | 0 | 0 and 1 |
| entry off | 1 | 1 | neither |

## Search and write cycles

CLK rising starts a search. A reset pulse empties every match line and clears PREDICT one stage ahead of RST, so that no predict latch can still be set when RST ends. PRE follows the same pulse and turns the sources on, 0.74 ns after CLK rises at tt. When the replica line passes its trip inverter, PREDICT fires about 0.25 ns later at tt, and every line still below its own trip point is cut. SAE rises once CLK is low and PREDICT is high. Each sense amplifier compares its line with VREF, and MATCH holds the decision until the next evaluation. The encoder registers MATCH on the next rising edge, and its setup time (0.36 ns for dfxtp_1 from the kit's Liberty) is taken off the time that MATCH is given.

| Timing figure | tt | ss_cold | Run |
| --- | --- | --- | --- |
| CLK falling to MATCH, one-bit miss, 50% duty | 0.74 ns | 1.46 ns at 0 C | slice bench, CI |
| The same, 45% duty | 0.74 ns | 1.74 ns | make crossings |
| The same, 55% duty | 0.74 ns | 1.20 ns | recorded runs (doc/notes/eval_delay_duty.md) |
| PREDICT low before RST falls | 242 ps | 373 ps at 0 C | slice bench, CI (least 174 ps, ff_hot at 0 C) |

At tt SAE follows CLK falling. At ss_cold SAE waits for PREDICT, which is timed from the rising edge, so a shorter high phase adds its shortfall to the delay from CLK falling. CLK may therefore be high for 45% to 55% of the period.

Writes use 2.5 ns slots with CLK held low. WL_SEL selects one row, and WDX and WDY drive its X and Y bit lines. The search bench writes the complement of the table first and then the table, and every one of the 512 storage nodes holds the table at every corner.

## Electrical figures

From the clean-clone CI run of commit 7cc79e3 (`.ci/run`, signoff/daematchsense.toml), with the schematic slice. Delay and margins come from the slice bench, which searches a preset table four times (match, one-bit miss on the weakest column beside the heaviest matched line, match, and a line that comes from a 16-bit miss with KEY 0.3 ns late).

| Corner | Process, VDD, passives | Delay 0 C (ns) | Delay 100 C (ns) | Sense margin (mV) | Miss peak (V) |
| --- | --- | --- | --- | --- | --- |
| tt | tt, 1.80 V, 27 C | 0.737 | 0.762 | 1742 | 0.306 |
| ss_cold | ss, 1.62 V, 0 C, high | 1.459 | 1.232 | 1049 | 0.199 |
| ff_hot | ff, 1.98 V, 100 C, low | 0.540 | 0.571 | 1972 | 0.451 |
| sf_hot | sf, 1.62 V, 100 C | 0.950 | 0.900 | 1465 | 0.294 |
| fs_hot | fs, 1.98 V, 100 C | 0.637 | 0.675 | 1899 | 0.438 |
| Limit | | at most 2.0 | at most 2.0 | at least 200 | at most 0.9 |
| ss_cold, extracted slice | | 1.802 | | 1012 at 0 C | 0.243 at 0 C |
| ff_hot, extracted slice | | 0.653 | 0.680 | 1960 at 100 C | 0.507 at 100 C |

The two rows of the extracted slice come from `signoff sim` of the slice bench on the committed circuit with the drawn slice's layout key, on 2026-12-23 (ss_cold at 0 C, ff_hot at 0 and 100 C). Both decided 64 of 64.

Delay is CLK falling to MATCH of the one-bit miss. The sense margin is the full-match line minus the one-bit-miss line at SAE, with the leakiest matched pattern, at the corner's own temperature (ss_cold at 100 C gives 915 mV). The miss peak is the highest voltage of a mismatched line during precharge.

| Figure | Value | Run |
| --- | --- | --- |
| Search keys answered right | 16 of 16 at every corner | search bench, CI |
| Power, 200 MHz searches, keys toggling 8.6 bits a search | 2.37 mW at tt (limit 3 mW), timing_gen 0.31 mW, schematic slice. 3.06 mW with the drawn slice, over the limit | search bench, CI runs of 7cc79e3 and ffc1b9e |
| Sense amplifier offset sigma, 30 fixed seeds | 5.15 mV at tt (limit 8 mV, stretch 5 mV missed) | offset bench, CI, schematic slice |
| Offset sigma of the drawn slice | 5.53 mV at tt, mean +5.9 mV | offset bench on the extracted slice, 30 fixed seeds |
| Matched line above its trip at PREDICT | at least 441 mV (fs_hot at 100 C) | slice bench, CI |
| One-bit miss below its trip at PREDICT | at least 244 mV (ff_hot at 100 C) | slice bench, CI |
| Drawn slice | 46.34 x 9.93 um, 459.9 um2, 86 fF of wiring | signoff/ml_slice.toml, extracted layout |
| Search at ss_cold with the drawn slice | 16 of 16 keys, 512 nodes, 2.45 mW | search bench, extracted slice |

![Delay and margins against corner](corners.png)

The corner plot and the offset histogram are drawn by `doc/plots/datasheet_data.tcl` with `corners.gp` and `offset.gp` from the CI run of commit 7cc79e3 (schematic slice).

![Offset of 30 samples](offset_tt.png)

![Slice bench at tt](slice_tt.png)

## Energy per search

From `make energy` (doc/energy.md), a reduced macro with its parts on separate supplies, at tt and 27 C, schematic, nominal devices.

| Part | pJ per search |
| --- | --- |
| Search lines (16 sl_drv), mean of four searches | 1.06 |
| One matched line (its ml_ctrl) | 0.314 |
| One cut line, a one-bit miss (its ml_ctrl) | 0.310 |
| One 16-bit miss (its ml_ctrl) | 0.291 |
| One sense amplifier | 0.195 to 0.285 |
| timing_gen | 1.58 |
| ml_bias | 0.86 |

A cut line costs 0.99 of a matched line. A matched line holds about two thirds of its charge when PREDICT fires, and each source runs at its full current until then, so the cut keeps the miss lines from swinging but saves little energy.

## Mismatch and crossings

From `make predict-margin` (doc/predict_margin.md), 30 fixed-seed samples of a reduced macro with every device drawn, schematic.

| Corner | Matched line above its trip at PREDICT, mean and sigma (mV) | One-bit miss below its trip, mean and sigma (mV) | Wrong MATCH |
| --- | --- | --- | --- |
| ss_cold | 431, 55 | 477, 17 | 0 of 1920 |
| sf_hot | 488, 34 | 288, 17 | 0 of 1920 |
| ff_hot | 503, 25 | 236, 20 | 0 of 1920 |

Mean minus five sigma stays above zero for both margins at each corner. The slice bench also ran once at each crossing of the specification's ranges (ss at 0 and 100 C, ff at 1.62 V and 100 C, ff at 0 C, ff with high passives, 45% duty at tt and ss_cold). Every figure held its row, and the worst delay was 1.74 ns at ss_cold with 45% duty (doc/crossings.md).

## Model against transistors

The real-number model (model/tcam_model.sv, doc/model.md) solves every line in closed form from block runs that its bench makes at the corner, and drives the RTL encoder. The model bench at tt, with the extracted slice, gave a one-bit-miss delay of 0.889 ns against 0.9065 ns on the transistors (1.92%, limit 15%) and the same hit flag and address for 16 of 16 keys. Its short run of 10,000 fixed-seed searches over random tables, with the offset, trip point and source current drawn from their measured spreads, gave no missed and no false hit.

| Offset scale | Missed hits | False hits |
| --- | --- | --- |
| 1 | 0 | 0 |
| 2 | 0 | 0 |
| 3 | 20 | 0 |
| 5 | 3,978 | 2 |

The long run (`make model-long`, one million searches a scale, seed 1, parameters from the schematic bench at tt) shows the first errors at three times the measured offsets.

![Model against transistors](model_trace.png)

The plot is drawn by `doc/plots/model_trace.gp` from the model bench at tt with the extracted slice (line 0, search 2, a one-bit miss after a match).

## Encoder

| Figure | Result | Run |
| --- | --- | --- |
| Match vectors against the reference, reset in the middle | 65,536 checked, 0 mismatches | benches/prienc_tb.sv, Icarus |
| Output bits unknown after reset | 0 | benches/prienc_reset_tb.sv, Icarus |
| Router markers and antenna nets | 0 | flow/run.tcl, sky130hd at 200 MHz |
| Worst setup and hold slack, 5% derate | 1.009 ns and 0.741 ns, both at the slow corner | flow/run.tcl (doc/flow.md) |

## Open figures

- Power misses its row with the drawn slice: 3.06 mW at tt against 3 mW (CI run of ffc1b9e), against 2.37 mW with the schematic slice. Two attempts are recorded in doc/notes/power_drawn.md.
- The delay stretch of 1.5 ns is missed with the drawn slice (1.802 ns at ss_cold and 0 C). The 45% duty case and the weak-replica case of the CLK duty range were run on the schematic slice only (1.74 and 1.89 ns), and have not been run with the drawn slice.
- Offset sigma misses its 5 mV stretch (5.53 mV drawn, 5.15 mV schematic).
- The mismatch runs, the crossings and the energy table were made on the schematic slice and have not been repeated with the drawn one.
- A cut line costs 0.99 of a matched line, so the cut saves little energy.
