# Clustered drawing of the slice

The slice is now drawn by hand placement in two rows, nfets below and pfets above, with one channel of metal2 tracks between them. Every device still comes from the kit's generator, one finger to a cell, and the fingers of a function sit together in a cluster. A VSS rail with a substrate tap runs under the lower row and a VDD rail with a well tap over the upper one, both in metal1 and kept clear of the cell edges. The bus nets (VSS, VDD, VREF, VBP, RST, PRE, PREDICT, SAE) are straight metal4 lines over the full height, so that stacked slices join by abutment. ML has its metal2 pin on the west edge, facing the array, and MATCH on the east edge.

## Placement

The clusters run west to east in the order below. Where both rows of a cluster have as many entries, the fingers are drawn in columns, so that the gates of a column line up and a net shared by a column runs straight through the channel.

| Cluster | Lower row | Upper row |
| --- | --- | --- |
| line | MRST (two fingers), MTN (two fingers) | MPRE, MSRC1 and MSRC2 (two fingers each) |
| trip | MRIN | MTP, MTR, MRIP |
| predict | MSN2, MSN1, MCN1, MCN2, MBN2, MBN1, MWN2, MWN1 | MSP2, MSP1, MCP1, MCP2, MBP2, MBP1, MWP2, MWP1 |
| input | M22, M24, M25, M0, dummy, M1A, M2A, M2B, M1B, dummy, M0, M26 | M21, M23 (two fingers), M8, M7 |
| latch | M4, M3, M3, M4 | M6, M5, M9, M10 |
| output | M13, M14, M18, M17 | M12, M11, M15, M16 |
| buffer | M20 | M19 (two fingers) |

- The input pair is four separate fingers in ABBA with a dummy at each end, and M1A and M2B are mirrored, so the diffusions read TAIL DP, DN TAIL, TAIL DN, DP TAIL. Each drain then has its own gate on one side and the other drain on the other. M0 is split to both sides and M25 and M26 sit symmetrically outside it.
- M3 and M4 are in common centroid about the latch's axis, with DN at the outer ends and DP inside. This mirrors the pair, where DP is outside, so the two nodes get tracks of nearly equal length. M5 and M6, M9 and M10, and the two halves of the SR latch are each mirrored about their own axis.
- The trip inverter sits next to the line's devices and the predict latch, so TRIP stays within about 7 um.

## Wiring

- Diffusions on VSS or VDD keep the generator's metal1 strip and run straight to their rail. Every other diffusion is drawn without metal1 and is joined in li, because the metal1 strip of a one-finger device carries about 0.17 fF to substrate and 0.28 fF to the strip across the gate.
- Facing diffusions of one net in a cluster are joined by an li bar between the fingers. M25 and M26, which have one net on both diffusions, have them bridged in li under the device.
- A terminal that leaves its cluster goes through an li jog and an mcon to a metal1 stub, which climbs to its net's track. Gates of one net side by side are strapped, in metal1 where only supply diffusions lie between them and in poly otherwise, and only one finger of the group keeps a stub.
- The tracks are metal2 at its minimum width on a 0.46 um pitch. Each net's track is set by hand in the script's table. We chose the table so that SAE_LOCAL, DP and DN, and SETB and RESETB are never on neighbouring tracks where they overlap, and so that DN and DP sit on tracks 1 and 3 with ML and SETB on the track between them.
- The script stops with an error when a stub comes within metal1 spacing of a stub, pad or strap of another net, when two tracks on one row overlap, or when two bus lines are closer than 0.64 um. Stubs of one net that come that close are filled across.

## Results

The wiring figures come from `signoff extract signoff/ml_slice.toml ml_slice` (capacitance only), summed per net. The two-row column is the previous drawing, extracted again in the same way.

| Net | Two rows (fF) | Clusters (fF) | Aim (fF) |
| --- | --- | --- | --- |
| ML | 19.8 | 9.2 | 10 |
| TRIP | 18.9 | 3.3 | 8 |
| SAE_LOCAL | 17.1 | 7.1 | |
| SAE_B | 6.8 | 2.3 | |
| DP | 9.2 | 5.3 | 6 |
| DN | 8.6 | 4.9 | 6 |
| SETB | 13.0 | 5.0 | 6 |
| RESETB | 13.4 | 5.5 | 6 |
| Q | 7.3 | 3.0 | 6 |
| QB | 11.2 | 3.9 | 6 |
| TAIL | 7.8 | 5.2 | |
| MATCH | 7.2 | 1.3 | |
| swb | 17.8 | 4.0 | |
| RST | 5.0 | 3.7 | |
| PRE | 4.7 | 2.1 | |
| PREDICT | 6.3 | 3.6 | |
| SAE | 5.0 | 2.1 | |
| VBP | 5.2 | 3.1 | |
| VREF | 6.9 | 3.5 | |
| All wiring | 229 | 86 | |

| Figure | Two rows | Clusters |
| --- | --- | --- |
| Outline | 64.14 x 22.93 um | 46.34 x 9.93 um |
| Area (`ml_slice.area_um2`) | 1470.7 um2 | 459.9 um2 |
| Channel tracks | 8, 4, 5, 5 | 6 |

The cell runs from y = -3.89 to 6.04 um. ML's pin is at y = 0.92 um on the west edge, MATCH's at y = 0 on the east edge, and TRIP's at the east end of its track at y = 0.46 um. The bus lines are at x = 3.8 (VBP), 6.0 (RST), 10.4 (VSS), 13.8 (PREDICT), 18.0 (PRE), 19.4 (SAE), 27.575 (VREF, on the axis of the input pair) and 35.0 um (VDD).

`signoff run signoff/ml_slice.toml` ended SIGNOFF PASS: DRC clean in both decks, LVS matched, 8 of 8 decisions at every corner, and the planted fault (M1B's gate on VREF) caught by LVS. The slice-alone bench gives the following SAE to MATCH delays, rise and fall. The schematic figures are from `signoff sim signoff/ml_slice.toml slice_alone --schematic`, and the two-row figures at ss_cold from `signoff sim` on that drawing. Its other two-row figures are those recorded in the note on the compact drawing.

| Corner | Schematic (ns) | Two rows (ns) | Clusters (ns) |
| --- | --- | --- | --- |
| tt | 0.468, 0.456 | 0.80, 0.76 | 0.579, 0.565 |
| ss_cold | 0.726, 0.745 | 1.274, 1.288 | 0.917, 0.947 |
| ff_hot | | 0.62, 0.57 | 0.443, 0.427 |
| sf_hot | | 0.97, 0.91 | 0.695, 0.673 |
| fs_hot | | 0.74, 0.70 | 0.538, 0.527 |

Both ss_cold edges are within the aim of 0.95 ns on the capacitance-only extraction. Note that the li joins add resistance that this extraction leaves out. With `parasitics = "rc"` in a copy of the configuration, ss_cold gives 1.035 and 1.063 ns for the clusters, against 1.058 and 1.070 ns for the same placement with metal1 on every diffusion and 1.422 and 1.428 ns for the two-row drawing. So the li joins still come out ahead once resistance is counted, but the 0.95 ns aim is met only on the capacitance extraction that the sign-off uses.

The offset bench of the macro configuration with the drawn slice (`signoff sim ... offset --corner tt --samples 30`, fixed seeds, one slice) resolved all 30 samples. The mean is taken over the 30 printed offsets.

| Netlist | Sigma (mV) | Mean (mV) |
| --- | --- | --- |
| Schematic (recorded in the note on the compact drawing) | 5.16 | +5.7 |
| Two rows | 6.55 | -7.7 |
| Clusters | 5.53 | +5.9 |

## What failed on the way

- The first clustered drawing used 0.26 um tracks at full metal1 on every diffusion. It was DRC clean and matched on its first run, at 0.97 and 1.04 ns at ss_cold. Tracks at metal2's minimum width took about 0.01 ns off and left met2.2 errors where two vias of one net sat closer than a pad and a space. We now run such pads together.
- The pfet cells carry their own nwell, which reaches below the drawn well, and their gaps broke nwell.2a. The drawn well now reaches down to the lowest cell well. The rail taps first broke licon.7 and diff/tap.10, because the tap diffusion and the well did not reach far enough past the contacts at the ends.
- Poly straps first took the whole gate poly into the strap, which broke poly.4, and a gate pad left without a stub broke met1.6. The strap now covers only the gate contact with its enclosure, and a lone pad is lengthened into the channel. A metal1 strap between two MSRC gates shorted VBP to TRIP in LVS, because the spacing check did not yet see straps. Straps are now part of that check.
- With M3 and M4 as DP outside and DN inside, as in the pair, DP carried 0.4 fF more than DN and the rise was 0.03 ns slower than the fall. Putting DN outside in the latch evened them out.
- With DP on the track next to SAE_LOCAL, DP coupled 1.1 fF to SAE_LOCAL against 0.1 fF for DN, and the offset bench centred at +12.9 mV. Keeping SAE_LOCAL, DP and DN off each other's neighbouring tracks brought the centre to +5.9 mV.
- Moving M9 and M10 over the input pair shortened SAE_LOCAL but lengthened SETB and RESETB by 1.2 and 1.4 fF, and a 0.6 um track pitch lengthened every stub. Both were slower and were dropped.

## What remains

The macro configuration still simulates the schematic slice. The drawn slice now carries 9.2 fF on ML and 3.3 fF on TRIP, against 19.8 and 18.9 fF in the drawing that the note on the drawn slice in the macro was based on, and those runs have not been repeated. At 9.93 um the slice is still 2.8 array rows tall, so nine slices on one side stack to about 89 um against 57.6 um of array.
