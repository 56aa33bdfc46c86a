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
