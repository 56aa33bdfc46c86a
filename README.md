# daematchsense

daematchsense is a 16-entry by 16-bit NOR ternary CAM search macro on SKY130 at 1.8 V, for access-control and prefix lookup tables. A search compares a 16-bit key with all entries at once and returns the lowest matching entry's address and a hit flag, within a 5 ns search cycle (200 MHz). The match lines use early predict-and-terminate precharge. Each line charges through a current-limited PMOS source that is weaker than one compare stack. A replica line, heavier than any real line, times a predict strobe, and every line still below its trip inverter's threshold at that strobe has its source cut, so a missing line never swings.

The datasheet ([doc/datasheet.md](doc/datasheet.md)) gives the ports, the cycles and every figure by corner, with the run that made it.

## Block diagram

```
 KEY[15:0] --> sl_drv x16 --> SL/SLB ----------------------------+
 WDX,WDY[15:0] --> bl_drv x32 --> BLX/BLXB/BLY/BLYB --------------+
 WL_SEL[15:0] --> wl_drv x16 --> WL ------------------------------+
                                                                  v
 CLK --> timing_gen --RST,PRE,PREDICT,SAE-+     tcam_array (16 x tcam_row of 16 tcam_cell)
           ^ TRIP                         |           | ML[15:0]
           +-- replica_row + ml_slice ----+           v
 ml_bias --VBP (1.2 pF to VDD)--------> ml_slice x16 (ml_ctrl + ml_sa) --MATCH--> tcam_prienc --> HIT, ADDR
 VREF (pin, 1.1 pF on chip) ------------^                                         (SystemVerilog, d_cosim)
```

| Block | Source | Contents |
| --- | --- | --- |
| tcam_cell | xschem | Two 6T cells (X, Y) on one word line, stack A (X over SLB) and stack B (Y over SL) |
| tcam_dummy | xschem | Compare stacks of a matching bit, for the replica line |
| ml_ctrl | xschem | Reset NMOS, mirrored source and its switch, skewed trip inverter, predict latch |
| ml_sa | xschem | StrongARM latch with an ABBA lvt input pair, NAND SR latch, output buffer; held off while its line is cut, which then reads a miss at SAE |
| ml_slice | xschem, drawn (layout/) | ml_ctrl and ml_sa |
| ml_bias | xschem | Replica compare stack into three diode units, 1.2 pF MIM to VDD |
| timing_gen | xschem | Clock buffer, RST pulse, PRE, predict strobe, SAE |
| wl_drv, bl_drv, sl_drv | xschem | Inverter chains |
| tcam_row, replica_row, tcam_array, tcam16x16 | SPICE (spice/) | Assembly with wire estimates |
| tcam_prienc | SystemVerilog (rtl/) | Registered lowest-index encoder with hit flag |

## Search cycle

The rising edge of CLK starts a search and the falling edge evaluates. A reset pulse from the rising edge drives RST (about 0.34 ns at tt), which empties the lines, and clears PREDICT one stage ahead of RST. Each predict latch is cleared while PREDICT is low, so no latch can still be set when RST lets go. The same pulse clears the strobe's arm latch and the strobe itself inside timing_gen, so PREDICT cannot rise again until the replica line has been seen empty and has then crossed its trip point. PRE follows the pulse and turns the sources on 0.69 ns after CLK rises at tt, as RST lets go. When the replica line passes its trip inverter, PREDICT follows about 0.3 ns later (tt) and every line still below its own trip point is cut. SAE rises when CLK is low and the strobe has fired, each StrongARM latch compares its line with VREF, and MATCH holds the decision until the next evaluation unless a write slot comes first. The encoder registers MATCH on the next rising edge. Writes use 2.5 ns slots with CLK held low. A write that turns a matched entry into a miss can take its MATCH low before the next rising edge, because the predict latch stays open while PREDICT is high and a cut line's MATCH is forced low through the whole low phase. The result registered on the first rising edge after a write slot is therefore not valid, and a search's result must be registered before the write slots that follow it. No bench of the project writes after a search.

CLK may be high for 45% to 55% of its 5 ns period, and the slice bench searches at 45%, 50% and 55%. At tt SAE follows CLK falling. At ss_cold the strobe comes after CLK falls and SAE rises shortly after PREDICT, so a shorter high phase adds to the delay from CLK falling. With the drawn slice at ss_cold and 0 C, eval_delay is 1.434 ns at 55%, 1.678 ns at 50% and 1.944 ns at 45%. At tt and 27 C it is 0.75 ns at every duty. A one-bit miss is a line that the predict latch has cut, and a cut line's sense amplifier is held off and its MATCH written low at SAE, so its MATCH falls through three gates after SAE.

With mismatch, the one-bit-miss delay at ss_cold, 0 C and 45% duty goes over 2.0 ns on some samples of the present circuit. The 2.0 ns rows are met with nominal devices, with 56 ps to spare at 45% duty. The spread of the replica's strobe under mismatch (ml_bias's replica stack, the replica's source and its trip inverter) adds one for one to that delay, because SAE follows the strobe there. No bench of the project measures this delay under mismatch. On an earlier circuit, before a cut line's sense amplifier was held off and the RST driver was widened, the 45% case took 2.075 ns with the replica's source and trip devices three sigma weak and 2.024 ns with the slice extracted with wire resistance, against 1.958 ns nominal (recorded runs, doc/notes/eval_delay_duty.md).

| Stored value | X | Y | Matches key bit |
| --- | --- | --- | --- |
| 1 | 1 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| don't care | 0 | 0 | 0 and 1 |
| never (entry off) | 1 | 1 | neither |

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| CLK | input | Search clock, 200 MHz, high for 45% to 55% of the period. Held low during write slots, which start only after the last search's result is registered. |
| KEY[15:0] | input | Search key, valid within 0.3 ns after the rising edge |
| VREF | input | Sense reference, 0.5 VDD, from up to 2 kOhm |
| WL_SEL[15:0] | input | One-hot write row select, pulse of at least 1.5 ns |
| WDX[15:0], WDY[15:0] | input | Write data for the X and Y planes |
| MATCH[15:0] | output | Latched sense result of each line |
| VDD, VDDT, VSS | supply | 1.62 to 1.98 V. VDDT feeds timing_gen alone. |
| HIT, ADDR[3:0] | output | From tcam_prienc, registered on the rising edge after evaluation. Not valid on the first rising edge after a write slot. |

## Results

Every bench of signoff/daematchsense.toml runs the drawn slice, extracted with its wiring capacitance (its layout key), with the schematic array and its wire estimate as load. The table holds the figures of the clean-clone CI run of commit 52d4432 (`.ci/run`), which are the same as those of the `signoff sim` runs of commit 14476a4 in the notes: every figure taken from transistors has the extracted slice in it, and the other cells (array, drivers, ml_bias, timing_gen) are schematics. signoff labels such rows "met on the schematic", because not every cell of the bench is extracted. Each CI run leaves its whole table in `build/signoff/daematchsense/spec/table.md`.

| Row | Limit | Worst result | Where | Bench |
| --- | --- | --- | --- | --- |
| search_typical, search_corners: keys answered right | 16 keys | 16 at every corner | all five corners | search |
| write_all_bits (project row): storage nodes holding the table after an overwrite | 512 | 512 at every corner | all five corners | search |
| power at 200 MHz searches, keys toggling 8.6 bits a search | at most 3 mW | 2.629 mW, of which timing_gen 0.509 mW | tt | search |
| ip_power (project row): the search deck's power plus the routed encoder's (0.293 mW), both run by the flow bench | at most 2.7 mW | 2.922 mW, missed (pending) | tt | flow |
| eval_delay: CLK falling to MATCH for a one-bit miss, 50% duty | at most 2.0 ns | 1.678 ns | ss_cold at 0 C | slice |
| eval_delay_stretch | at most 1.5 ns (stretch) | 1.678 ns, missed | ss_cold at 0 C | slice |
| eval_delay_45, eval_delay_55 (project rows): the same at 45% and 55% duty | at most 2.0 ns | 1.944 ns, 1.434 ns | ss_cold at 0 C | slice |
| sense_margin: full match minus one-bit miss at SAE | at least 200 mV | 996 mV | sf_hot | slice |
| miss_peak: highest mismatched line in precharge | at most 0.9 V | 0.508 V | ff_hot | slice |
| predict_match_margin (project row): matched line above trip at PREDICT | at least 280 mV | 508 mV | ss_cold at 100 C | slice |
| dynamic_margin (project row): matched line at PREDICT above the level where its own TRIP fell | at least 288 mV | 332 mV | ss_cold at 100 C | slice |
| match_minus_vref (project row): matched line above VREF at SAE | at least 263 mV | 411 mV | ss_cold at 100 C | slice |
| predict_clear (project row): PREDICT below 10% of VDD before RST falls | at least 100 ps | 180 ps | ff_hot at 100 C | slice |
| predict_runt (project row): highest PREDICT from its clear until the replica crosses its trip point | at most 10% of VDD | 1.1% | ff_hot at 0 C | slice |
| replica_reset (project row): replica line below 10% of VDD before RST falls | at least 100 ps | 172 ps | ff_hot at 0 C | slice |
| slice_decisions, slice_decisions_typical (project rows), judged at the encoder's capture edge less 0.36 ns | 128 | 128 | every run | slice |
| offset_sigma: sense amplifier, 30 fixed-seed samples, with the offset bench's line drive (below) | at most 8 mV | 6.04 mV | tt | offset |
| offset_sigma_stretch | at most 5 mV (stretch) | 6.04 mV, missed | tt | offset |
| offset_mean (project row): mean of the same samples | within 3 mV of zero | +8.14 mV, missed (pending) | tt | offset |
| slice_alone_decisions (project row of signoff/ml_slice.toml), extracted slice alone | 8 | 8 | all five corners | slice_alone |
| model_delay, model_addresses | at most 15%, 16 keys | 0.06% (0.7047 ns model, 0.7051 ns transistors), 16 | tt | model |
| model_missed_hits, model_false_hits (project rows), 10,000 random searches | 0, 0 | 0, 0 | tt | model_random |
| logic_bench, logic_vectors: encoder against its reference, all match vectors with reset in the middle | 0 mismatches, 65,536 vectors | 0, 65,536 | Icarus | logic |
| logic_reset: encoder output bits unknown after reset | 0 | 0 | Icarus | reset |
| flow_violations: router markers and antenna nets of the routed encoder | 0 | 0 | sky130hd | flow |
| flow_setup_slack, flow_hold_slack, 5% derate | at least 0 ns | 1.009 ns setup, 0.741 ns hold, both at slow | ss_100C_1v60, ff_n40C_1v95 | flow |

The two missed project rows, ip_power and offset_mean, stand in signoff/pending, so the configuration ends SIGNOFF OPEN rather than SIGNOFF PASS. Their causes and the attempts made are in doc/notes/power_drawn.md and doc/notes/offset_mean.md. The slice bench also prints the one-bit miss below the trip point at PREDICT. The specification states power at tt only.

The offset bench drives the line through 5 kOhm onto a 5 x 5 um MIM capacitor (about 50 fF), and its offset figures hold for that drive. A line held only by its current source, as in the macro, takes more of the latch's kickback, so its offset mean and sigma are larger.

Power with the drawn slice first came to 3.06 mW, and trimming the sense amplifier's reset devices and SAE buffer brought it to 2.96 mW. A cut line's sense amplifier is now held off, since it could only confirm the miss, and its MATCH is written low at SAE, which took the search bench from 2.986 to 2.540 mW. The RST driver's PMOS then went from 8 to 16 um, so the replica line empties well before RST falls (rows replica_reset and, through the replica's TRIP, dynamic_margin), which costs 88 uW in deeper line resets. The routed encoder draws 0.293 mW at tt with the search table's MATCH activity (OpenROAD `report_power` in the flow bench), so the whole IP draws 2.92 mW against the 2.7 mW of the row ip_power. With every key the complement of the one before (`make search-complement`, a recorded run) the search bench draws 2.734 mW. doc/notes/power_drawn.md records the supply split and the variants tried.

The clean-clone CI run of commit 52d4432 (`.ci/run` with an empty HOME) took 40 minutes of wall time on 8 cores: 35 minutes for the specification rows of signoff/daematchsense.toml, 2.5 for its three planted faults, and about 2 for the 453 tests, netlists, layout and signoff/ml_slice.toml. Its 51 ngspice runs that print `cpu_s` (5 searches, 15 slice runs, 30 offset samples and the array fault's slice run) used 118 minutes of CPU. That is within the 46 minutes measured before the slow-corner rows and over the 30 minutes aimed at. A slice run takes 130 to 160 CPU seconds, a search run 570 to 740 CPU seconds (about 5,500 time points) and an offset sample about 5 s. Only four ngspice runs go at a time, because a macro run holds 4.6 GB, most of it taken while the kit's models are set up for each device. signoff starts the command benches only once the deck benches are done; the model bench runs its transistor search beside its block runs, so it takes about 6 minutes, and the flow bench runs the search deck at tt beside the OpenROAD flow for the row ip_power. That search run made the clean-clone CI run of commit 55e2519 take 48 minutes, 42 of them for the specification rows. The array fault is aimed at slice_decisions_typical, which the patch fails through entry 11 matching keys 0 and 2 of the slice bench, so it reruns one slice run. Four of the 15 slice runs repeat another at the same temperature, because the locked rows without a temperature list run at each corner's own temperature.

### Drawn slice

`layout/ml_slice.tcl` draws ml_slice in Magic with the kit's device generators, placed by hand in seven clusters in two rows with one channel of metal2 tracks, with the input pair as four fingers in ABBA and a dummy at each end. The shared nets run the full height on metal4, so that slices stack by abutment. The slice is 50.75 x 9.925 um (503.7 um2) with the gates that hold off a cut line's sense amplifier, and its wiring carries 96.7 fF in all (extraction of commit 8fb90f5; the first drawing is described in doc/notes/slice_layout_clusters.md). FORCEB crosses the input pair on metal3, because all six metal2 tracks are taken there. SAE to MATCH on the slice-alone deck is 0.94 and 0.97 ns at ss_cold (CI run of commit fb5c863), and about 1.0 ns in the macro at ss_cold and 0 C. Slices stand in two stacks, one at each end of the array, so each line has up to 13 um of fan-out, which the array's wire estimate holds. The earlier two-row drawing and the attempts to run the macro on it are recorded in doc/notes/slice_in_macro.md.

### Energy per search

From `make energy-compare` (doc/energy.md, section Against a conventional precharge), a reduced macro with its parts on separate supplies, at tt and 27 C, schematic, nominal devices, on commit 12de2f2 (the sense amplifier already held off on cut lines, the RST driver still at 8 um). The same stimulus, array and sense amplifiers run once with this macro's controllers and once with a conventional precharge-high controller whose search lines are held low during precharge.

| Part, pJ per search | Predict and terminate | Conventional |
| --- | --- | --- |
| Whole bench | 9.442 | 8.140 |
| Search lines, 16 drivers | 1.058 | 2.112 |
| One matched line, controller and its sense amplifier | 0.505 | 0.303 |
| One cut or discharged line, the same | 0.509 | 0.449 |

A cut line costs 1.00 of a matched line in its controller and 1.01 with its own sense amplifier, against the 0.75 that the design aimed at. Every source runs at its full current from PRE until PREDICT, whatever its line does, and PREDICT comes late enough for the dynamic margin, so a cut line draws as much charge as a matched line. The conventional design drew 14% less for the part of the macro that the bench covers. The technique keeps a miss line from swinging and its sense amplifier from firing, but at this strobe time it does not save energy against a conventional precharge.

### Mismatch and crossings

From `make predict-margin-drawn` on commit 14476a4 (doc/predict_margin.md), 30 fixed-seed samples of a reduced macro with every device drawn and every slice the drawn one, extracted. The dynamic margin is the matched line at PREDICT above the level at which its own TRIP fell, which counts the trip inverter's lag. Every margin is read at the strobe that follows the replica's trip.

| Corner | Matched line above its trip at PREDICT, mean and sigma (mV) | Dynamic margin, mean and sigma (mV) | Matched line above VREF at SAE, mean and sigma (mV) | One-bit miss below its trip, mean and sigma (mV) | Wrong MATCH |
| --- | --- | --- | --- | --- | --- |
| ss_cold (0 C) | 504, 37 | 330, 35 | 461, 37 | 456, 18 | 0 of 1920 |
| ss_hot (100 C) | 479, 33 | 307, 29 | 397, 34 | 338, 25 | 0 of 1920 |
| sf_hot | 536, 26 | 348, 23 | 625, 33 | 277, 17 | 0 of 1920 |
| ff_hot | 625, 27 | 425, 26 | 985, 2 | 194, 22 | 0 of 1920 |

Mean minus five sigma stays above zero for every margin at each corner. The dynamic margin is thinnest at ss, 157 mV at 0 C and 161 mV at 100 C, above the 50 mV that the design aims at (23.5 and 31.4 mV on commit 06bfda6, before the wider RST driver). The highest PREDICT before the replica trips was 1.2% of VDD over all 120 samples. The predict_match_margin row's limit of 280 mV is five times the largest sigma of the schematic's run (55 mV, `make predict-margin`).

The slice bench also ran once at each corner crossing (ss at 0 and 100 C, ff at 1.62 V and 100 C, ff at 0 C, ff with high passives), on the schematic (`make crossings`) and with the drawn slice (`make crossings-drawn`). With the drawn slice and the timing_gen of commit d7caa4f every figure held its row at every crossing, 45% duty at ss_cold included (1.782 ns), and the least sense margin was 749 mV (ss_hot) (doc/crossings.md). The crossings now judge the slice bench's own 45% and 55% searches as well; they have not been run again with the present circuit.

## Building and testing

The project needs the tools of this machine image: xschem, ngspice 45 with its d_cosim and ivlng code models, Icarus Verilog, Tcl 8.6 with tcllib, Magic with the sky130A PDK under `PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`, the sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make        # xschem netlists, the encoder for d_cosim, the bench stimuli, the drawn slice
make search # the search bench at tt: each key's expected and read address, and the power
make test   # tcltest tests, then signoff run on signoff/ml_slice.toml and signoff/daematchsense.toml
```

`.ci/run` does the same from a clean clone and prints `signoff/pending`. It runs four ngspice runs at a time, because each macro run holds about 4.5 GB.

Longer runs are make targets outside CI, and their results are recorded in doc/.

| Target | Run | Record |
| --- | --- | --- |
| `make predict-margin` | Reduced macro with every device drawn, 30 fixed-seed samples at ss_cold, ss_hot, sf_hot and ff_hot | doc/predict_margin.md |
| `make energy` | Reduced macro with its parts on separate supplies, tt | doc/energy.md |
| `make energy-compare` | The same, then again with a conventional precharge-high controller | doc/energy.md |
| `make search-complement` | Search bench at tt with every key the complement of the one before | doc/notes/power_drawn.md |
| `make model-ss` | The model against the transistors and the random tables at ss_cold | doc/model.md |
| `make predict-margin-drawn` | The same with the drawn slice, extracted | doc/predict_margin.md |
| `make crossings` | Slice bench, with its 45% and 55% duty searches, at the corner crossings | doc/crossings.md |
| `make crossings-drawn` | The same with the drawn slice, extracted | doc/crossings.md |
| `make latch-referral` | Offset bench with 10 mV in series with one latch gate | doc/notes/sense_amplifier.md |
| `make layout-png` | Picture of the drawn slice | doc/ml_slice_layout.png |
| `make logic` | Encoder bench and reset test in Icarus | printed |
| `make flow` | Encoder through the stock OpenROAD flow, sky130hd, 200 MHz | doc/flow.md |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | Leaf schematics |
| spice/ | Hand-written levels and the encoder's co-simulation wrapper |
| rtl/ | tcam_prienc |
| flow/ | OpenROAD flow settings of tcam_prienc and the script that runs and judges it |
| benches/ | ngspice decks and the tables that drive them |
| layout/ | Magic script of the drawn slice, and its picture script |
| tcl/ | Stimulus generator and measurements |
| tests/ | tcltest tests, their cases and planted faults |
| signoff/ | Configuration, locked limits, pending list |
| doc/ | Design review, records of the long runs, and notes on design failures |

## Waveforms

![Slice bench at tt](doc/slice_tt.png)

`doc/slice_tt.png` is drawn by `doc/plots/slice_waveforms.gp` (gnuplot) from the slice bench's `slice.dat` at tt and 27 C of the clean-clone CI run of commit d7caa4f (extracted slice). Line M (entry 7) matches only search 1, line W (entry 8) misses search 1 by one bit on column 15, and line F (entry 15) comes from a 16-bit miss and matches search 3.

![Drawn slice](doc/ml_slice_layout.png)

`doc/ml_slice_layout.png` is drawn by `make layout-png` from the GDS that `make layout` writes.
