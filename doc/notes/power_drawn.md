# Power with the drawn slice

With the schematic slice the search bench drew 2.37 mW at tt, of which timing_gen took 0.31 mW. With every slice drawn and extracted, and with the control wires across the array and the match lines' fan-out in the wire estimate, the same bench draws 3.0605 mW, over the 3 mW row. timing_gen now takes 0.459 mW, because it drives the drawn control nets of 17 slices and 18 fF of wire a net. The other 0.54 mW comes with the slices' own wiring (86 fF a slice) and the fan-out. We have not split it by net.

## Records

| Attempt | Change | Power at tt |
| --- | --- | --- |
| 1 | Drawn slice as committed (clean-clone CI run of ffc1b9e) | 3.0605 mW |
| 2 | ml_bias scaled to 0.42 um stack devices and 2.23 um diodes, so VBP stays put at 84% of the current (`signoff sim` of the search bench at tt on a copy of the netlists) | 3.0285 mW |

Attempt 2 saved 32 uW, which is the bias current's share and no more, so it was not kept. The rest has to come out of the sense amplifier's switched capacitance (the kickback devices M25 and M26 and the precharge devices on SAE_LOCAL) or out of the drawn slice, and any such change needs every row run again on the extracted slice.
