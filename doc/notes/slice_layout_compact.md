# Compact drawing of the slice

This two-row drawing has been replaced by the clustered drawing (see the note on the clustered drawing of the slice), which the macro now uses.

The slice is now drawn in two rows, nfets below and pfets above, in five columns from the array edge: the line controller, the input pair with the SAE buffer, the cross-coupled latch, the SR latch with the output inverter, and the predict latch with the source switch. Each row is centred in its column, so a cluster's pfets sit over its nfets. Each row has a channel of metal3 tracks above it for gates and rings and one below it for diffusions, and a net in more than one channel joins its tracks on a metal4 riser. The bus nets (VSS, VDD, VREF, VBP, RST, PRE, PREDICT, SAE) stay straight metal4 lines over the full height, so that stacked slices join by abutment.

## Why the first drawing was slow

The first drawing put every device in one row, 78.7 um long, between two channels 18 and 17 tracks deep. The sense amplifier ran along most of it, with the cross-coupled nfets M3 and M4 at the two ends of the input pair and the latch pfets on either side. SETB and RESETB each had seven pins spread over that width, so each ran a long track in both channels, a metal4 riser over the full 28 um height and stubs that crossed up to 18 tracks. The extracted slice gave them 18 and 20 fF of wire, and the SAE to MATCH delay at tt doubled against the schematic. The control nets crossed the row in the same way and took 9 to 15 fF each.

## What changed

We took the steps below one at a time and kept each that helped. Every figure is from the extracted layout (`signoff extract signoff/ml_slice.toml ml_slice`, wiring capacitance summed per net) or from the slice-alone bench in `signoff run signoff/ml_slice.toml`.

- The one row was first only reordered by function, with the line controller at the array edge. The control nets halved (RST 12.8 to 6.8 fF), but the sense amplifier's nets got longer (SETB 21 fF, RESETB 23 fF) and SAE to MATCH at ss_cold grew to 1.58 and 1.60 ns. In the offset bench 10 of 30 samples ended unresolved. We dropped the one-row form.
- Two rows with four channels, with each riser at the median of its net's track ends (which adds the least track length), brought SETB and RESETB to 20 and 22 fF and SAE to MATCH at tt to 0.88 ns.
- The sense amplifier's nets then took the tracks nearest the rows and the long nets (VDD, VSS, TRIP and the source switch node) the outer ones, which brought SETB and RESETB to 20 and 19 fF.
- M3 and M4 moved out of the input pair into a column of their own, in common centroid under M5 and M6 and next to the SR latch. SETB and RESETB fell to 13 and 14 fF, and SAE to MATCH to 0.79 ns at tt and 1.27 to 1.34 ns at ss_cold.
- That layout centred the offset bench at -21 mV, because the east half of the amplifier was a copy of the west half, not a mirror. Mirroring the east half (M2B to M0, M8, M6, M10, the second M3 and M4 fingers) moved the centre to -15 mV. DN still had a TAIL contact on both sides, against a dummy beside DP, and DN coupled 2.7 fF to TAIL against 1.0 fF for DP. With M2A and M1B mirrored instead, no drain of the pair faces a TAIL contact, and the centre moved to -8.7 mV.
- TRIP first had one riser midway between the trip inverter and the predict latch, which drew three tracks across the slice and gave it 31 fF, against 19 fF in the one-row drawing. TRIP now runs only along the bottom channel to its pin, and each group of its other pins has its own short strap down to that track. That brought TRIP to 21 fF, and leaving VSS off the outer tracks brought it to 19 fF.

Two more tries were dropped. Splitting the supplies into short pieces with straps to a single spine track, as TRIP is now, took one more track and added 5 fF in all. Fingers up to 3.5 um wide balanced SETB and RESETB better (12.2 and 12.0 fF) but made the slice 24.7 um tall.

## Results

| Net | One row (fF) | Two rows (fF) | Aim (fF) |
| --- | --- | --- | --- |
| SAE_LOCAL | 21.4 | 17.1 | 5 |
| SAE_B | 13.7 | 6.8 | 5 |
| SETB | 17.9 | 13.0 | 5 |
| RESETB | 19.6 | 13.4 | 5 |
| DP | 10.8 | 9.2 | 5 |
| DN | 11.6 | 8.6 | 5 |
| Q | 14.6 | 7.3 | 5 |
| QB | 19.0 | 11.2 | 5 |
| MATCH | 5.9 | 7.2 | 5 |
| RST | 12.8 | 4.97 | 5 |
| PRE | 10.3 | 4.7 | 5 |
| PREDICT | 14.7 | 6.3 | 5 |
| SAE | 8.6 | 5.01 | 5 |
| VBP | 5.8 | 5.2 | 5 |
| VREF | 8.9 | 6.9 | 5 |
| ML | 29.2 | 19.8 | 10 |
| TRIP | 19.1 | 18.9 | |
| All wiring | 326 | 229 | |

Only PRE and RST are below their aims, SAE is at it, and every net of the sense amplifier is still two to three times over.

| Figure | One row | Two rows |
| --- | --- | --- |
| Outline | 78.66 x 28.17 um | 64.14 x 22.93 um |
| Area | 2216 um2 | 1471 um2 |
| Tracks per channel, bottom to top | 17, 18 | 8, 4, 5, 5 |

In the two-row cell, ML has its metal3 pin on the west edge at y = -4.32 um, and MATCH and TRIP have theirs on the east edge at y = -2.40 and -6.24 um, with the cell running from y = -7.45 to 15.49 um. The bus lines are at x = 2.67 (RST), 6.87 (VBP), 16.67 (SAE), 25.77 (VSS), 28.57 (VREF), 30.67 (VDD), 54.47 (PREDICT) and 60.07 um (PRE).

The slice-alone bench gives 8 of 8 decisions at every corner on both drawings. SAE to MATCH, rise and fall, is as follows.

| Corner | Schematic (ns) | One row (ns) | Two rows (ns) |
| --- | --- | --- | --- |
| tt | 0.47, 0.46 | 0.94 | 0.80, 0.76 |
| ss_cold | 0.73, 0.75 | 1.50 to 1.54 | 1.27, 1.29 |
| ff_hot | | | 0.62, 0.57 |
| sf_hot | | | 0.97, 0.91 |
| fs_hot | | | 0.74, 0.70 |

The schematic figures come from `signoff sim signoff/ml_slice.toml slice_alone --schematic` at tt and ss_cold. The one-row figures are those recorded in the note on the wiring of the drawn slice.

The offset bench of the macro configuration with the drawn slice (`signoff sim ... offset --corner tt --samples 30`, fixed seeds) gives the following. The mean is taken over the 30 printed offsets.

| Netlist | Resolved samples | Sigma (mV) | Mean (mV) |
| --- | --- | --- | --- |
| Schematic | 30 | 5.16 | +5.7 |
| One row | 29 | 7.75 | -0.7 |
| Two rows | 30 | 6.55 | -7.7 |

## What remains

The slice is 22.9 um tall against the 14.4 um of four array rows, so slices on both sides of the array would stack to about 206 um against 57.6 um of array. Four channels of 4 to 8 tracks take 14 um of that height on their own.

The channel style of wiring is near its floor here. A net with gate and diffusion pins on both nfets and pfets, which is every latch node, has a track in all four channels, a riser over the full height and a stub for each pin. To bring the latch nodes under 5 fF, the devices of each cluster would have to share diffusion and be joined in li and metal1 next to each other, without going through the channels. The generator's one-finger cells used here do not do that.

The systematic offset of the two-row drawing is larger than that of the one-row drawing, although its sigma is smaller. DP and DN still differ in their neighbours at the contacts and in their tracks, because the channel tracks cannot be mirrored about the axis of the pair.

## Macro slice bench

The slice bench of the macro with all 17 slices drawn (`signoff sim ... slice --corner ss_cold`, which runs ss_cold at its own temperature and at 0 and 100 C) stops at the first search in all three runs, because PREDICT never rises between 40 and 45 ns. No row is measured. RST now peaks at 1.32 to 1.37 V, and the replica line falls to 0.32 to 0.36 V in the reset. In an earlier run of the same bench with the one-row drawing (ss_cold at 100 C), RST peaked at 0.75 V and the replica line stayed above 1.5 V. The replica line then charges to VDD by 44.5 ns, but PREDICT stays low, so the replica's TRIP either never reset high or never reached timing_gen. The bench saves no TRIP node, so we have not yet told these apart.

We probed one slice at ss_cold with a 50 fF line, PREDICT and SAE low and a 0.3 ns RST pulse at 0.82 VDD. In the first cycle from the start-up state, the drawn slice left TRIP at 0.85 V and the line at 0.24 V, while the schematic reset both fully. In the second cycle both reset fully. With 18 fF added to TRIP, the schematic still reset TRIP to 1.52 V in the first cycle, so the TRIP wire alone does not explain the difference. The next step is a slice bench that saves the replica's TRIP and clrb.
