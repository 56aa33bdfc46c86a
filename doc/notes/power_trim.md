# Power with a heavier key sequence

The search keys toggled 7.3 bits a search, and power at tt was 2.97 mW against the 3 mW row. Random keys toggle 8 bits, so the row had almost no margin for a real key stream. We reordered the keys so that they toggle 8.6 bits a search, and took the power down in two steps. The figures are the supply power of the slice bench at tt and 27 C over its four searches, taken from the supply currents of a copy of the deck.

| Step | Slice bench power (mW) |
| --- | --- |
| After the strobe and precharge changes | 3.10 |
| Input pair 3 um a finger, M25 and M26 2.8 um, local SAE buffer 5/2.5 and 2/1 um | 2.77 |
| Input pair 2.25 um a finger, M25 and M26 2.1 um, local SAE buffer 4/2 and 1.5/0.75 um, ml_bias stack at 0.5 um, line reset device 2.5 um | 2.47 |

The ml_bias stack at 0.5 um against the cell's 0.7 um, with its diode units scaled to keep each source's current, cut the bias current from about 143 uA to 96 uA. The search bench at tt on the frozen netlists reads 2.37 mW, of which timing_gen draws 0.31 mW.

The smaller input pair costs offset. The 30-sample sigma on the schematic went from 3.98 mV to 5.15 mV, within the 8 mV row but no longer within the 5 mV stretch. At 1.0 um2 a device the pair is also below the 1.2 um2 of the architecture's offset budget. A narrower bias stack does not track the cell's stack exactly, and the ratio of the two currents moves by about 3.5% across the five corners (a DC run of both stacks at 0.55 V). The diode units were sized for the middle of that spread, and the slice bench and the crossings keep every miss and predict margin within its row.
