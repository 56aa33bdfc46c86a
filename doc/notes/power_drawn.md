# Power with the drawn slice

With the schematic slice the search bench drew 2.37 mW at tt, of which timing_gen took 0.31 mW. With every slice drawn and extracted, and with the control wires across the array and the match lines' fan-out in the wire estimate, the same bench drew 3.0605 mW, over the 3 mW row. timing_gen took 0.459 mW, because it drives the drawn control nets of 17 slices and 18 fF of wire a net, and the rest came with the slices' own wiring (86 fF a slice) and the fan-out.

## Where it goes

A copy of the search bench (scratch, not committed) gave the slices, ml_bias and timing_gen supplies of their own, and a copy of the extracted ml_slice netlist moved each device's VDD terminal to a sense amplifier supply or a line controller supply by its nets. At tt, with the slice as drawn then:

| Part | mW |
| --- | --- |
| 16 sense amplifiers (the replica's never fires) | 0.934 |
| 17 line controllers, their sources and lines included | 1.282 |
| timing_gen | 0.459 |
| ml_bias | 0.172 |
| Rest: search-line, bit-line and word-line drivers, cells | 0.214 |
| Total | 3.061 |

The controllers' share is the charge of the lines: a cut line draws the source current from PRE until the predict latch turns the source off, and the strobe timing that sets that charge also sets the predict margin. The sense amplifiers were the part that could give.

## Records

| Attempt | Change | Power at tt |
| --- | --- | --- |
| 1 | Drawn slice as first committed (clean-clone CI run of ffc1b9e) | 3.0605 mW |
| 2 | ml_bias scaled to 0.42 um stack devices and 2.23 um diodes, so VBP stays put at 84% of the current (`signoff sim` of the search bench at tt on a copy of the netlists) | 3.0285 mW, not kept |
| 3 | Sense amplifier: SAE buffer M21, M22 at 1/0.5 um and M23, M24 at 2.5/1.25 um, reset devices M7 to M10 at 0.42 um; slice redrawn with these sizes | 2.9568 mW (clean-clone CI run of fb5c863), kept |

Attempt 2 saved 32 uW, the bias current's share and no more, and at ss_cold it slows the replica and with it the strobe (eval_delay 1.932 ns against 1.818 ns at ss_cold and 0 C).

## Attempt 3: the sense amplifier's switched capacitance

Each change was first tried on a copy of the extracted netlist, with device widths scaled and their diffusion areas with them, and run three ways: the search bench at tt for power, the macro slice bench at ss_cold and 0 C for eval_delay (the corner that sets it), and the offset bench at tt with nominal devices for the systematic offset. A dash is a run we did not make.

| Variant | Power at tt (mW) | eval_delay, ss_cold 0 C (ns) | Offset, tt, nominal (mV) |
| --- | --- | --- | --- |
| Slice as drawn | 3.0605 | 1.818 | 6.8 |
| Compensation M26 (on VREF) removed | 3.0257 | - | - |
| M25 and M26 both removed (bound on their share only) | 2.9529 | - | - |
| M25 at half width, M26 removed | - | 1.870 | - |
| M25 at half width, M26 removed, ml_bias at 84% | 2.9563 | 2.003 | - |
| SR latch M11 to M18 at half width | 3.0245 | 1.852 | 5.4 |
| SAE buffer M23, M24 at 0.625 and M21, M22 at 0.67 of their width | 2.9931 | 1.842 | 9.9 |
| SAE buffer smaller, M26 removed | - | 1.923 | 5.1 |
| SAE buffer smaller, M25 and M26 at half width | - | - | 24.5 |
| SAE buffer smaller, M25 at half width, M26 removed | - | 1.902 | 22.5 |
| Reset devices M7 to M10 at 0.42 um | - | 1.803 | 7.1 |
| SAE buffer smaller, M7 to M10 at 0.42 um | 2.9636 | 1.821 | 10.2 |
| SAE buffer smaller, M7 to M10 at 0.42 um, SR latch at half width | 2.9286 | 1.850 | 9.1 |
| Line reset device MRST at 0.6 of its width | 3.0789, 1 key of 16 right | - | - |

- The compensation devices cost more than their gate area suggests: M25's channel forms whenever its line is low, which is most lines in most searches, and its bridged diffusion sits on ML. Halving them, or removing M26, costs 50 to 105 ps of eval_delay at ss_cold or leaves a systematic offset of 22 to 25 mV, so both stay at 2.1 um.
- The reset devices M7 to M10 have the whole low phase of CLK to pull their nodes to VDD. At minimum width they take about 3.5 fF off SAE_LOCAL and their drains off the latch nodes, which makes the latch slightly faster.
- The SAE buffer then drives less, so it could shrink.
- A smaller line reset device left lines high at the next search and broke the search, so it stays at 2.5 um.

## What was drawn and measured

The row with the SR latch at half width was drawn first (M21 and M22 rounded to 1 and 0.5 um). On the redrawn slice the search bench at tt gave 2.9195 mW and the macro slice bench eval_delay 1.842 ns at ss_cold and 0 C, with every row of that bench met at all fifteen points (`signoff sim -j 4 signoff/daematchsense.toml slice`). The offset bench (30 fixed-seed samples at tt) then gave a sigma of 6.62 mV against 5.53 mV before. Drawing variants one at a time and rerunning the offset bench found the cause:

| Drawn slice | Offset sigma, 30 samples at tt (mV) |
| --- | --- |
| SAE buffer smaller, M7 to M10 at 0.42 um, SR latch at half width | 6.62 |
| the same with M9 and M10 back at 0.84 um | 6.61 |
| the same with the SAE buffer back at its first sizes | 6.55 |
| SAE buffer smaller, M7 to M10 at 0.42 um, SR latch at its first sizes | 5.65 |

The SR latch's input devices M11, M14, M15 and M18 load SETB and RESETB while the latch regenerates, and at half width their mismatch shows in the offset. A sigma of 6.6 mV from 30 samples leaves too little room under the 8 mV row for the spread of the estimate itself (about 13% at one sigma), while the power figure is a deterministic run, so the SR latch stays at 2 and 1.5 um. The kept slice is the row "SAE buffer smaller, M7 to M10 at 0.42 um" of the first table, drawn in the same outline (459.9 um2), with DRC, LVS, extraction and slice_alone passing in signoff/ml_slice.toml. In the clean-clone CI run of fb5c863 it draws 2.9568 mW at tt, eval_delay is 1.817 ns at ss_cold and 0 C, and the offset sigma is 5.65 mV over the 30 samples.

## The revised timing_gen

The timing_gen that clears the strobe from the reset pulse, turns the sources on sooner and takes SAE from the strobe in two stages (doc/notes/eval_delay_duty.md) raised the search bench's power at tt from 2.9568 to 2.9934 mW, 6.6 uW under the row. Search bench at tt, drawn slice, `signoff sim`:

| timing_gen | Power (mW) | timing_gen supply (mW) | Rest (mW) |
| --- | --- | --- | --- |
| before | 2.9568 | 0.4490 | 2.5078 |
| revised, PRE driver 7/3.5 um | 2.9851 | 0.4549 | 2.5302 |
| revised, PRE driver 10/5 um, as kept | 2.9934 | 0.4627 | 2.5307 |

The wider PRE driver costs 8 uW, almost all of it in timing_gen's own supply. The other 22 uW, outside timing_gen, came with the strobe change itself. The strobe now drives the SAE gate as well, and PREDICT fires a little later against the rising lines (a matched line stands 53 mV higher above its trip point at PREDICT at tt), so every cut line runs its source a little longer. We kept it, because the later strobe is margin that the predict decision needs at ss_cold, and the 7/3.5 um PRE driver gave 2.019 ns at ss_cold with 45% duty and a weak replica, over the 2.0 ns row.

## Sense amplifier held off on a cut line

A cut line stays below its trip point, which is below VREF, so its sense amplifier could only confirm the miss. The SAE buffer's first stage is now NAND(SAE, cutb), so the StrongARM of a cut line never clocks, and a third input on the SR latch's QB NAND, FORCEB = NAND(SAE, cut), writes its MATCH low at SAE. When the cut comes after SAE at the slow corner, the StrongARM has started on a line below VREF and is stopped by the cut, and the forced miss finishes the decision it would have made. A line that is not cut is sensed against VREF as before.

| Run at tt, search bench | Before (mW) | Sense amplifier held off (mW) |
| --- | --- | --- |
| Schematic slice (`signoff sim` on a netlist copy) | 2.3356 | 1.9492 |
| Drawn slice, extracted (CI run of commit 87561ee, then `signoff sim` on the redrawn slice of commit 8fb90f5) | 2.9856 | 2.5401 |

A one-bit miss is a cut line, so its MATCH now falls through three gates after SAE instead of through the StrongARM. On the drawn slice at ss_cold and 0 C eval_delay went from 1.686 to 1.521 ns at 50% duty, from 1.958 to 1.774 ns at 45% and from 1.473 to 1.273 ns at 55%, with all 128 decisions right. timing_gen drew 0.487 mW instead of 0.457 mW, because each slice now puts 2.9 um of gate on SAE instead of 1.5 um. The redrawn slice is 50.75 x 9.925 um (503.7 um2), and its offset sigma over the 30 samples is 6.04 mV (mean +8.14 mV).

The wider RST driver that the replica's reset needs (doc/notes/replica_reset.md) then added 88 uW, 2.6285 mW in the search bench at tt (`signoff sim` of commit 14476a4).

## Power of the whole IP

The flow bench reports the routed encoder at tt with the search table's MATCH sequence as its switching activity: 0.2932 mW, of which 0.152 mW is the 16 match registers, 0.053 mW the clock tree and 0.089 mW the encoding and output buffers (OpenROAD `report_power`, typical library, commit 962e652). With the search bench's 2.6285 mW the IP draws 2.92 mW at tt against the 2.7 mW of the row `ip_power`, which stands in signoff/pending.

| Attempt | Change | Result |
| --- | --- | --- |
| 1 | Sense amplifier held off on a cut line (kept) | macro 2.5401 mW, IP 2.833 mW before the RST driver |
| 2 | ml_bias reference of four series stack devices instead of two, with diodes at half width, so each source keeps its current at half the reference current | not kept, see below |
| 3 | Encoder with one reset flag gating HIT and ADDR instead of a reset gate on each match register | 0.2989 mW against 0.2932 mW, not kept |

- Attempt 2 draws 68.8 uA in the reference instead of 126.6 uA at tt (104 uW less) and gives each source 120.1 uA against 120.3 uA into 0.5 V (DC operating point of ml_bias and one source device). The longer stack does not track the cells' two-device stack at the hot corners: the source current is 20% lower at fs_hot (74.3 against 93.5 uA) and 12% higher at sf_hot. It also leaves VBP still settling from VDD at the slice bench's first search at ss_cold, 26 mV/ns on the 1 pF decoupling, so that run found no PREDICT in search 0. A six-device stack (143 uW less) was 10% low at ss_cold as well.
- Attempt 3 needs a 17th register for the flag, whose clock pin and tree cost more than the 16 reset gates that it saves.
- Registering HIT and ADDR instead of the 16 match bits was not tried. MATCH may settle 2.0 ns after CLK falls, which at 55% duty leaves 0.25 ns before the capture edge for the encoding logic and its setup.

## Complementing keys

`make search-complement` runs the search bench with every key the complement of the one before (a hit of entry 12 alternating with a key that misses every entry, so all 16 search-line pairs switch in every search).

| Part at tt | Search table (mW) | Complementing keys (mW) |
| --- | --- | --- |
| Search bench | 2.6285 | 2.7335 |
| Routed encoder, with the table's MATCH activity | 0.2932 | 0.2561 |
| IP | 2.922 | 2.990 |

The search lines toggle 15.4 bits a search on average in this run instead of 8.6, and all 16 keys are answered right. The search-bench figures are `signoff sim` runs of commit 14476a4 (drawn slice, extracted). The encoder figure for the complementing keys is the flow bench's power session (`flow/power.tcl`) run on the same routed encoder with the activity that `match_activity` gives for `benches/complement_table.tcl`; the flow bench itself reports the search table's case only. The IP stays under 3 mW with complementing keys, by 10 uW.
