# Energy per search

Each match line draws its charge through its own controller (ml_ctrl). A matched line is charged to VDD by the current-limited source. A line that misses is pulled down by its compare stacks while the source runs, and the source is cut when PREDICT finds the line below its trip point. The energy of a cut line is therefore the source current times VDD for the time from PRE to the cut, plus the controller's own switching. This note gives the energy of each part of one search at tt from the schematic.

## Bench

The figures come from `benches/predict_margin_energy.sp`, a variant of the predict margin bench (see Predict margin under mismatch, section Bench) with its parts on separate supplies. Lines M, W and F have ml_ctrl and ml_sa as separate instances, each on a supply of its own. The search-line drivers, ml_bias and timing_gen each have their own supply as well. The replica line and its slice, the 13 idle slices, the three rows' cells and the bit and word line drivers share the remaining supply (listed as the rest). The search lines carry the compare gates of all 16 rows, so their energy is that of the macro.

The stimulus is the slice bench's: four searches of 5 ns at 200 MHz with KEY 0.3 ns after CLK. Every supply is an ideal DC source at VDD, and the energy of a part in a search is VDD times the integral of its supply current from that search's rising CLK edge to the next one.

| Search | Key | Line M (row 7) | Line W (row 8) | Line F (row 15) | Search lines that switch |
| --- | --- | --- | --- | --- | --- |
| 0 | key 0 | one-bit miss | match | 16-bit miss | 16 |
| 1 | key 1 | match | one-bit miss | 15-bit miss | 1 |
| 2 | key 0 | one-bit miss | match | 16-bit miss | 1 |
| 3 | key 3 | 15-bit miss | 16-bit miss | match | 16 |

The run is made by `make energy`, which calls `signoff sim benches/predict_margin.toml energy --corner tt --samples 0` with nominal devices (no mismatch) and writes the figures to `build/mismatch/energy.txt`.

## Results

The run below was made on 2026-12-23 by `make energy` on the schematic of commit a422ea7, at tt, 1.80 V and 27 C, with nominal devices. Figures are in pJ per search.

| Part | Search 0 | Search 1 | Search 2 | Search 3 |
| --- | --- | --- | --- | --- |
| Search lines, 16 sl_drv | 1.993 | 0.122 | 0.127 | 1.993 |
| ml_ctrl of line M | 0.290 | 0.314 | 0.309 | 0.291 |
| ml_ctrl of line W | 0.315 | 0.310 | 0.314 | 0.311 |
| ml_ctrl of line F | 0.307 | 0.289 | 0.291 | 0.314 |
| ml_sa of line M | 0.195 | 0.272 | 0.285 | 0.196 |
| ml_sa of line W | 0.272 | 0.285 | 0.273 | 0.285 |
| ml_sa of line F | 0.216 | 0.195 | 0.196 | 0.272 |
| timing_gen | 1.581 | 1.585 | 1.580 | 1.581 |
| ml_bias | 0.860 | 0.860 | 0.862 | 0.862 |
| Rest (replica, 13 idle slices, cells, bit and word line drivers) | 6.616 | 6.597 | 6.621 | 6.620 |

Search 0 follows the 40 ns of idle time before the first edge rather than a search, so the summary takes its cases from searches 1 and 2.

| Item | Energy (pJ) | Case |
| --- | --- | --- |
| Search lines | 1.059 | Mean of the four searches. 2.0 when all 16 columns switch, 0.12 for one column |
| One matched line (ml_ctrl) | 0.314 | Line M in search 1, after a miss |
| One cut line (ml_ctrl) | 0.310 | Line W in search 1, a one-bit miss on column 15 after a match |
| One 16-bit miss (ml_ctrl) | 0.291 | Line F in search 2, after a 15-bit miss |
| One sense amplifier | 0.195 to 0.285 | 0.195 for a miss after a miss, 0.272 for a new match (M in search 1), 0.285 for a new miss (W in search 1) |
| timing_gen | 1.582 | Mean of the four searches |
| ml_bias | 0.861 | Mean of the four searches, almost all static (about 96 uA) |
| Cut line over matched line | 0.987 | 0.310 / 0.314 |

## Observations

- A cut line costs 99% of a matched line. PREDICT rises 1.93 ns after the rising CLK edge at tt in this run, and until then every source delivers its limited current whatever its line does, 0.10 to 0.16 pJ per ns from PRE on. Splitting the supply current of search 1 into windows shows lines M and W drawing the same energy up to PREDICT. Line W's source stops within 0.5 ns after it, while line M still draws 0.04 pJ after 2.5 ns to finish charging. Early termination therefore keeps a miss line from swinging, which is what the sense margin needs, but it saves almost no energy at this strobe time.
- The 16-bit miss of search 2 costs 6% less than the cut line of search 1. The difference is in the reset phase, when line W falls from VDD after its match and its trip inverter and predict latch switch. From PRE to the cut, line W and line F (a 15-bit miss in search 1) draw the same energy.
- timing_gen (1.58 pJ) and ml_bias (0.86 pJ) together cost as much as eight line controllers. ml_bias is a static current, so its share grows at lower search rates.
- The sense amplifier costs 0.08 to 0.09 pJ more when its output changes than when it repeats a miss, because the SR latch and the output inverter then switch.

## Against a conventional precharge

Design-review case G8 asks what the technique saves against a conventional precharge-high search of the same array and sense amplifiers. We drew that conventional design in hand-written SPICE and run it on the energy bench's array, search sequence and sense amplifiers, beside the macro's own controllers.

### Conventional design

A conventional NOR line is precharged high with its search lines held low, so that no compare stack conducts, and is evaluated once the search lines carry the key (A Survey on Different Techniques and Approaches for Low Power Content-Addressable Memory Architectures, section 1.1). A line that misses discharges fully, and the next precharge restores it, which costs about its capacitance times VDD squared (section 2.1.1 of the same survey, equation 1). A matched line stays high and costs almost nothing.

| Block | File | Contents |
| --- | --- | --- |
| ml_ctrl_conv | spice/ml_ctrl_conv.spice | One pfet_01v8 (W = 2 um, L = 0.15 um) from VDD to ML, gate on PREB. No keeper. |
| sl_drv_conv | spice/sl_drv_conv.spice | SL = KEY AND EVAL and SLB = NOT KEY AND EVAL, with the output stages of sl_drv (3 um and 1.5 um). |
| timing_conv | spice/timing_conv.spice | Clock buffer as in timing_gen, PREB, EVAL and SAE. |
| ml_sa | leaf netlist | The macro's sense amplifier against the same VREF, with CUT tied low and CUTB high, so it fires in every search. |

While CLK is high, PREB is low and every line charges to VDD. PREB falls four stages after the buffered clock, 0.60 ns after CLK rises at tt, because EVAL must first take the search lines low. EVAL falls 0.24 ns after CLK rises, ahead of the key, which may change 0.3 ns after the edge. When CLK falls, PREB rises at 0.31 ns and EVAL two stages later at 0.40 ns, so no line is precharged while its stacks conduct. The precharge device was first tried at W = 1 um, which filled the heaviest line to 98% of VDD 1.1 ns after PREB fell. At W = 2 um it takes 0.6 ns, and lines M, W and F reach 98% of VDD at most 1.19 ns after CLK rises, well inside the 2.5 ns high phase. Without a keeper a matched line floats during evaluation. Its SAE kickback pulls it from 1.84 V to 1.49 V when its sense amplifier fires, and the charge comes back when SAE falls, so it costs less than 2 fJ a search. A keeper would only add energy to every missing line, so leaving it out favours the conventional design.

SAE is CLK low AND the clock delayed by an inverter chain, as a conventional design times its sense amplifiers. The delay was set so that the slowest one-bit miss (line W in search 1, column 15 at the far end) is at least 200 mV below VREF at SAE at tt, which is the specification's sense margin. The chain is three inverters after the four of the precharge delay, and their length was stepped by 0.1 um:

| Sense delay chain | SAE after CLK falls | Closest one-bit miss below VREF at SAE |
| --- | --- | --- |
| 3 inverters, L = 0.3 um | 0.94 ns | 193 mV, too close |
| 3 inverters, L = 0.4 um (used) | 1.07 ns | 427 mV |
| 3 inverters, L = 0.5 um | 1.22 ns | 627 mV |

The one-bit miss on line W crosses VREF 0.84 ns after CLK falls and is 200 mV below it at 0.95 ns. The energy hardly depends on this choice, because a missing line discharges fully before the next precharge whenever SAE comes.

### Bench

The conventional deck (`benches/conventional_energy.sp`) keeps the energy bench's rows, wires, absent compare gates, bit and word line drivers, encoder loads, VREF source and stimulus, and splits its supplies the same way. It differs as follows:

- ml_ctrl_conv replaces ml_ctrl on all 16 lines, and sl_drv_conv replaces sl_drv.
- timing_conv replaces timing_gen on the timing supply. There is no replica line, replica slice or ml_bias, so the bias part is absent.
- An idle line has the same wire and far-end stack as in the energy bench, but the stack's bottom gate is on a search line of its own that follows EVAL. That line is driven by one more sl_drv_conv on a supply that is not counted, so each idle line misses on one bit in every evaluation and is never pulled down while it is precharged.
- A conventional line is paid for by the precharge after its evaluation, so a conventional search runs from its falling clock edge to the next one. The run ends before a fifth falling edge, so the conventional bench has three searches where the macro's has four.

The post script (`tcl/energy_post.tcl conventional`) also checks the conventional design in the same run. It counts wrong MATCH decisions of all 16 slices 4 ns after each falling edge, and fails the run if line M, W or F is below 98% of VDD at a falling edge.

### Results

The run below was made by `make energy-compare` on the schematic of commit 12de2f2, at tt, 1.80 V and 27 C, with nominal devices. The target runs `make energy` and then the conventional bench, and writes `build/mismatch/energy_compare.txt`. It ends in an error because the cut line misses the target below. Figures are in pJ per search, the mean of the four searches for the macro and of the three for the conventional design.

| Part | Predict and terminate | Conventional | Conventional over predict |
| --- | --- | --- | --- |
| Search lines, 16 drivers | 1.058 | 2.112 | 2.00 |
| Timing | 1.683 | 1.149 | 0.68 |
| ml_bias | 0.858 | none | |
| Rest (idle slices, replica for the macro, cells, bit and word line drivers) | 4.543 | 3.747 | 0.82 |
| Controllers of lines M, W and F | 0.954 | 0.439 | 0.46 |
| Sense amplifiers of lines M, W and F | 0.345 | 0.694 | 2.01 |
| Whole bench | 9.442 | 8.140 | 0.86 |

The matched line is M in search 1 and the cut or discharged line is W in search 1, as in the results above. A slice is a line's controller with its own sense amplifier.

| Line | Predict and terminate | Conventional |
| --- | --- | --- |
| Matched line, controller | 0.323 | 0.001 |
| Cut or discharged line, controller | 0.323 | 0.221 |
| 16-bit miss (F in search 2), controller | 0.309 | 0.219 |
| Matched line, slice | 0.505 | 0.303 |
| Cut or discharged line, slice | 0.509 | 0.449 |
| 16-bit miss, slice | 0.325 | 0.397 |
| Cut over matched, controller | 1.001 | 167 |
| Cut over matched, slice | 1.008 | 1.48 |

The conventional design decided every MATCH of the four searches right. CLK falling to MATCH of the one-bit miss took 1.55 ns, and every matched line was at least 907 mV above VREF at SAE.

### Observations

- The target for this macro is a cut line at most 0.75 of a matched line. It is missed both ways: 1.001 for the controller alone, by 0.251, and 1.008 with the sense amplifier, by 0.258. Early termination stops a missing line from swinging but not from drawing its source current until PREDICT, as the observations above explain.
- The bench's part of the conventional macro costs 8.14 pJ a search against 9.44 pJ, 14% less. Its controllers cost less than half, because a matched line needs no charge and a discharged line costs 0.22 pJ against the macro's 0.32 pJ for any line. It also has no bias current and a smaller timing block.
- The macro keeps two advantages. Its search lines switch only where the key changes (8.5 bits a search in this sequence), for half the energy of the conventional design, which charges one line of every pair in every search. The sense amplifier of a cut line does not fire, so a miss after a miss costs 0.016 pJ there against 0.18 pJ in the conventional design.
- The per-line comparison does not depend on the search-line scheme. With its controller alone the macro's line costs more than the conventional discharged line, and with its sense amplifier the macro's cut line (0.509 pJ) still costs more than the conventional one (0.449 pJ).
- The macro's own figures have moved since the results above. Its sense amplifier no longer fires on a cut line, so the sense amplifier of a repeated miss costs 0.016 pJ instead of 0.195 pJ, and its controllers now cost 0.31 to 0.33 pJ.
- Only tt was run, on the schematic with nominal devices. The conventional design's precharge, search-line timing and SAE delay have not been checked at other corners or under mismatch.
