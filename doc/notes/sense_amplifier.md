# Match-line sense amplifier

ml_sa is a clocked StrongARM latch that compares the match line (INP) with VREF (INN). A NAND SR latch holds the decision from one evaluation to the next, and an inverter drives MATCH. SAE low resets the latch with every internal node at VDD, and SAE high evaluates. OUT is high when INP is above INN. SAE passes through a local two-inverter buffer (SAE_LOCAL) so that each slice presents an estimated 3.5 fF (gate area of M21 and M22 and the extracted wire) to the SAE net.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| INP | input | Match line, 0 V to VDD |
| INN | input | Reference, VDD/2 nominal |
| SAE | input | Low resets, high evaluates |
| OUT | output | High for INP above INN, held until the next evaluation |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Devices

| Devices | Type | W/L (um) | Reason |
| --- | --- | --- | --- |
| M1A, M1B (INP), M2A, M2B (INN) | nfet_01v8_lvt | 2.25/0.45 each | ABBA row, 2.0 um2 per side. Threshold mismatch is the largest share of the offset. |
| M25, M26 | nfet_01v8_lvt | 2.1/0.45 | Kickback compensation, drain and source on the input, gate on SAE_LOCAL |
| M0 | nfet_01v8 | 3/0.15, nf=2 | Tail switch |
| M3, M4 | nfet_01v8 | 3.4/0.15 | Latch NMOS, 0.51 um2 each |
| M5, M6 | pfet_01v8 | 2/0.15 | Latch PMOS |
| M7 to M10 | pfet_01v8 | 0.42/0.15 | Reset of DP, DN, SETB, RESETB, at minimum width for power (doc/notes/power_drawn.md) |
| M21, M22 and M23, M24 | pfet/nfet | 1/0.5 and 2.5/1.25 | SAE buffer |
| M11 to M18 | pfet/nfet | 2 and 1.5 | NAND SR latch. At half width it saved 35 uW but raised the offset sigma to 6.6 mV (doc/notes/power_drawn.md) |
| M19, M20 | pfet/nfet | 3/1.5 | Output inverter for 12 fF |

## Offset

The input pair was halved for power (see the power note), so the figures below are of two revisions. The finger, compensation and PMOS rows were measured with 4.5 um fingers. The M3 row is from the present sizes.

A 10 mV source in series with one gate moves the measured offset by the following amounts at tt (10 mV on a whole side would move it by twice the finger figure):

| Gate | Shift (mV) |
| --- | --- |
| one INP finger, 4.5 um | 5.9 |
| one INN finger, 4.5 um | 6.5 |
| latch NMOS M3 | 1.76, offset lower (`make latch-referral`, schematic of commit a422ea7, nominal devices, bisection steps of 0.2 mV) |
| compensation M25, 4.2 um | 1.5 |
| latch PMOS M5 | 0.1 |

With the kit's matching constants (5.456 mV um for nfet_01v8_lvt and 3.356 mV um for nfet_01v8), the 4.5 um fingers gave a predicted sigma of 4.9 mV and a measured one of 4.20 mV. With 2.25 um fingers (1.0 um2 a device, below the architecture's 1.2 um2) the offset bench (schematic slice, tt, 30 samples, `signoff sim signoff/daematchsense.toml offset --corner tt --samples 30`) gives a sigma of 5.15 mV against the specification's 8 mV limit, and misses the 5 mV stretch. With mismatch off it reads +6.1 mV at tt, so the smaller compensation devices no longer cancel the kickback as closely as before. The drawn slice alone gives 6.55 mV over the same 30 samples.

## Speed and kickback

SAE rising to OUT crossing VDD/2 with 12 fF on OUT, ML through 10 kOhm and 50 fF, VREF through 2 kOhm and 1 pF, SAE with 100 ps edges. Schematic, nominal devices, no passive corners.

| Corner | +-100 mV about VREF (ps) | Line at 0.3 V or 0.7 VDD (ps) | Largest excursion of ML at the miss level (mV) |
| --- | --- | --- | --- |
| tt | 378 | 357 | +193 |
| ss_cold | 572 | 554 | +156 |
| ff_hot | 302 | 278 | +226 |
| sf_hot | 450 | 423 | +161 |
| fs_hot | 356 | 335 | +221 |

Every case gave the right output. A line 100 mV from VREF moves by at most +40 and -105 mV during an evaluation. A matched line at 0.7 VDD drops by 130 to 210 mV, and a miss line is lifted by the compensation devices as in the table. Both stay far from VREF.

The SA loads ML with 13 to 18 fF while SAE is low (tt), which the precharge ramp and the replica must include. One slice pulls VREF down by about 5 mV on 1 pF, so 17 slices evaluating together move it by roughly 80 mV for a short time.
