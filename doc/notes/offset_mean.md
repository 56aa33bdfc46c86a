# Mean offset of the drawn sense amplifier

The drawn slice's sense amplifier has a mean input-referred offset of +9.71 mV over the offset bench's 30 fixed seeds at tt, with a sigma of 5.65 mV (`signoff sim signoff/daematchsense.toml offset --corner tt --samples 30`, extracted slice). The project row `offset_mean` asks for a mean within 3 mV of zero. It is not met, and it stands in signoff/pending.

## Where the mean comes from

The schematic slice reads +9.4 mV with mismatch off and a mean of +8.9 mV over the 30 seeds, so most of the mean is in the circuit and not in the drawing. We reran the offset deck on the schematic netlist with nominal devices and changed one thing at a time.

| Case (schematic, tt, mismatch off) | Offset (mV) |
| --- | --- |
| Bench as written (line 5 kOhm and 50 fF, VREF 2 kOhm and 1 pF) | +9.42 |
| Both inputs through 10 Ohm | +1.47 |
| Both inputs through 10 Ohm, conditioning evaluation a match | -1.47 |
| Dummy output inverter on Q | +9.22 |

- About 8 mV is kickback. The input pair draws more charge from ML than the compensation device M25 returns, and ML, on 50 fF through 5 kOhm, drops where VREF on 1 pF does not.
- About 1.5 mV is the NAND SR latch remembering the last decision, which changes the load on SETB and RESETB. The bench always conditions with a miss.
- The MATCH buffer on one side moves the offset by 0.2 mV only.

With M25 and M26 at 2.25/0.6 um instead of 2.1/0.45 um the two charges cancel on the schematic (+1.76 mV with mismatch off, mean +1.3 mV and sigma 5.34 mV over the 30 seeds).

## Drawings tried

Each drawing mirrored the tracks over the pair about TAIL (ML, DP, TAIL, DN, VREF), so that DP and DN, and ML and VREF, see the same neighbours. `signoff run signoff/ml_slice.toml` passed for each (DRC, LVS, slice alone at every corner). Offset bench at tt, 30 fixed seeds, extracted slice:

| Attempt | Mean (mV) | Sigma (mV) |
| --- | --- | --- |
| Present drawing, M25 at 2.1/0.45 | +9.71 | 5.65 |
| 1: SAE_LOCAL on the middle track between DP and DN, sense-path joins in metal1, M25 at 2.25/0.6 | -0.18 | 7.69 (100 seeds: mean -1.30, sigma 7.49) |
| 2: tracks mirrored about TAIL, joins in metal1, M25 at 2.25/0.6 | +1.66 | 7.91 |
| 3: as 2 with the joins in li | +2.47 | 7.92 |
| Mirrored tracks, joins in metal1, M25 at 2.1/0.45 | +8.76 | 6.56 |

Every attempt that met the mean raised the sigma to 7.5 to 7.9 mV, within 0.1 to 0.5 mV of the specification's 8 mV, while the schematic's sigma moved only from 5.17 to 5.34 mV. We did not find the part of the drawing that causes this. A larger compensation device also draws a larger charge mismatch, because the charge of a device grows with its area while its threshold mismatch falls only with the square root of the area. The mirrored drawing also read the matched lines 40 to 80 mV lower at PREDICT and at SAE in the slice bench at ss_cold, through a lighter coupling from ML to TRIP.

None of the three attempts is in the sources. A sigma 0.08 mV under its limit on 30 seeds is not a margin, and the predict and sense margins of the slow corner are the tighter rows. The drawing and the compensation devices stay as they were.

## Sense-path joins

The joins of the sense path (SAE to the latch, the latch to MATCH) were drawn in metal1 instead of li in attempts 1 and 2. SAE to MATCH in the slice-alone bench at ss_cold, rise and fall, on the mirrored drawing of attempts 2 and 3:

| Joins | Capacitance only (ns) | With resistance (ns) |
| --- | --- | --- |
| li | 0.962, 0.993 | 1.079, 1.107 |
| metal1 | 0.985, 1.016 | 1.103, 1.132 |

Resistance adds 0.12 ns in both cases, so it does not sit in these joins, and the metal1 strips add capacitance only. The joins stay in li.
