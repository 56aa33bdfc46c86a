# Strobe timing against the predict and sense margins

Two margins of a matched line depend on when the strobe fires. At PREDICT a matched line must stand above the level at which its own TRIP fell (the dynamic margin, row `dynamic_margin`), and at SAE it must stand above VREF (row `match_minus_vref`). Both limits come from the mismatch run of `make predict-margin-drawn` on the kept circuit (30 fixed seeds at ss 0 C, ss 100 C, sf_hot and ff_hot, drawn slice, doc/predict_margin.md). The largest sigma of the dynamic margin was 47.5 mV and that of the matched line above VREF 46.8 mV, both at ss 0 C. The dynamic margin's limit is five sigma plus 50 mV (288 mV), and the other's is five sigma plus five sigma of the offset (5.65 mV), 263 mV.

Before this change the slow corner at 100 C was short on both. The slice bench at ss and 100 C read a dynamic margin of 247 mV and a matched line 209 mV above VREF, and the mismatch run of commit 61af1d2 gave 33.2 and -3.3 mV at mean minus five sigma there.

## What was kept

SAE is CLK low and the strobe through a NAND2 and the SAE driver. The NAND's series pull-down went from 3 um to 1 um, so SAE rises later at the slow corner, where it follows the strobe. eval_delay at 45% duty went from 1.875 to 1.958 ns at ss and 0 C, and from 1.713 to 1.824 ns at ss and 100 C. The matched line then stands 298 mV above VREF at ss and 100 C and 372 mV at ss and 0 C. Power at tt fell from 2.9934 to 2.9856 mW, because the NAND is smaller and PREDICT is unchanged. All figures are `signoff sim` runs of the slice and search benches on the drawn slice, extracted with capacitance, with the replica's TRIP wire in.

A pull-down of 1.5 um came first. It gave 252 mV above VREF at ss and 100 C, 1.896 ns at 45% duty, and 2.9877 mW. Its mismatch run (same bench and seeds) widened the spread to a sigma of 45.8 mV at ss and 0 C, so the limit became 258 mV and the slow corner at 100 C missed it by 6 mV. The limit of the row `match_minus_vref` comes from the mismatch run of the 1 um pull-down, recorded in doc/predict_margin.md.

## Dynamic margin, not met

A later PREDICT is the only lever we found for the dynamic margin, and every later PREDICT costs line power at tt. A cut line keeps drawing its source current until its predict latch turns the source off, so the charge of the cut lines grows with the strobe's delay. The power row leaves 6.6 uW (2.9934 mW before this change).

| Attempt | Dynamic margin, ss 100 C (mV) | Above VREF, ss 100 C (mV) | eval_delay 45%, ss 0 C (ns) | Power at tt (mW) |
| --- | --- | --- | --- | --- |
| None (commit 61af1d2) | 247.3 | 208.9 | 1.875 | 2.9934 |
| 1: two inverters between the strobe and both the PREDICT and SAE gates | 315.7 | 278.2 | not run (1.820 at ss 100 C) | not run |
| 2: the strobe's three series PMOS at 2.5 um instead of 4.5 um | 309.9 | 267.8 | 1.954 | 3.0182 |
| 3: the series PMOS at 3 um, with the SAE NAND's pull-down at 1.5 um | not run (280.6 without the NAND) | not run | not run | 3.0009 |
| 4: as 3, with the PREDICT and SAE drivers' PMOS at 6 um instead of 8 um | 300.5 | 303.0 | 1.999 | 3.0206 |

Attempts 1, 2 and the 280.6 mV figure were run before the replica's TRIP got its 3 fF wire estimate. Attempts 2 to 4 lose the power row, and attempt 4 also leaves eval_delay at 45% duty at its 2.0 ns limit, because its slower PREDICT edge lets the cut lines charge longer.

The TRIP wire and the narrower NAND (1.5 um) together took 8 to 22 mV off the dynamic margin (247.3 to 239.0 mV at ss and 100 C, 265.1 to 243.0 mV at tt and 100 C), and we did not run them apart. Both bring PREDICT sooner. During reset TRIP is pulled up only through MTR and the trip inverter's weak PMOS, so with 3 fF more it peaks lower and falls through the strobe's threshold sooner, and the narrower NAND takes gate off the strobe node. With that circuit the row `dynamic_margin` was unmet (232 mV at fs_hot and 100 C, 239 mV at tt and 100 C, 244 mV at ss and 100 C, in the CI run of commit 87561ee). Under mismatch its mean minus five sigma was 23.5 mV at ss 0 C and 31.4 mV at ss 100 C, against 60.4 and 33.2 mV before the TRIP wire and the narrower NAND. The next section gives the change that met it.

## Met with the wider RST driver

The RST driver's PMOS at 16 um (doc/notes/replica_reset.md) raised the dynamic margin at every corner, with the strobe unchanged. The slice bench gave 332.3 mV at worst (ss_cold at 100 C), 374.6 mV at tt and 100 C and 384.3 mV at fs_hot and 100 C, against 230.8, 239.3 and 232.4 mV with the 8 um driver (`signoff sim` of the slice bench at each corner, commit 14476a4). We read the cause as the one that the TRIP wire showed the other way: the reset now holds the replica's TRIP high for longer and higher through MTR, so TRIP falls through the strobe's threshold later after the replica line crosses its trip point. We did not save the replica's TRIP to confirm it. The row `dynamic_margin` is met. Its limit stays at the one set from the earlier mismatch run, and the run on this circuit is recorded in doc/predict_margin.md.
