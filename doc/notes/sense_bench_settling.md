# Offset bench artefacts

Two effects moved the measured offset by more than the mismatch did.

- A bench that starts every step from an operating point finds the floating tail at its DC level. After a real evaluation the tail is near 0 V and recharges only by subthreshold current during reset, so the kickback differs. The same sample read 15 to 20 mV apart in the two cases. Every step now evaluates once with ML 100 mV below VREF, which also leaves the SR latch in a known state, and then judges the second evaluation.
- With ML stepped through 10 kOhm, the line had not settled 2.7 ns after the step. About 1 ns of time constant with the SA's input capacitance left a 20 mV error. ML is now driven through 5 kOhm and settles for about 8 time constants, and the deck records the line minus VREF just before SAE rather than the value set.

In ngspice's control language a `>` in a `let` line is taken as output redirection, so `let d = x > y` wrote a file and kept the wrong value. The deck compares with `gt` and `lt`.
