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
