# Bench CPU time

The search, slice and offset benches run ngspice on one thread with the KLU solver. Each deck ends by writing `cpu.txt`, the clock tick rate and the ngspice process's own `/proc` stat line, and its post prints the user plus system time as `cpu_s`. The slice and search decks print `sim_points`, the length of the time vector, and the offset deck prints the sum over its eleven bisection runs. ngspice cannot give CPU time itself. `rusage totaltime` prints nothing, and its "Total analysis time" is wall time, which read 13.5 s for a run that used 6.8 s of CPU while another process shared its core.

All runs below are `signoff sim` at tt on the schematic, one ngspice process each.

| Bench | Run | Points | CPU |
| --- | --- | --- | --- |
| slice, 0 C | SPARSE | 799 | 141.4 s |
| slice, 0 C | KLU, same netlists | 799 | 88.1 s |
| slice, 27 C | SPARSE | 799 | 150.6 s |
| slice, 27 C | KLU, same netlists | 799 | 89.4 s |
| slice, 100 C | SPARSE, with the capture edge | 803 | 165.1 s |
| slice, 100 C | KLU, same netlists | 803 | 92.3 s |
| slice, 0 / 27 / 100 C | present deck and netlists | 816 / 812 / 797 | 96.1 / 91.3 / 91.5 s |
| search | SPARSE, previous revision | 5,100 to 5,700 | not recorded (15 to 26 min of wall time) |
| search | present deck, KLU | 5,774 | 633.8 s |
| offset, one sample | SPARSE, five samples | 14,872 | 3.9 to 4.7 s |
| offset, one sample | KLU, the same five samples | 14,872 | 3.8 to 4.2 s |

The capture edge that now follows search 3 adds 16 points to the slice bench. The search rows are not a like-for-like pair, because the earlier runs were of another revision of the circuits and the keys, and their CPU time was not recorded.

## Solver

We compared KLU with SPARSE on the slice bench at 0 C and 27 C. Both runs of a temperature came from one `signoff sim` call, with a `solver` parameter that switched `option klu` in the control section, so the netlists were identical. Both solvers took the same time points, and every printed figure agreed to its last printed digit. Over the whole of `slice.dat` the time points differed by at most 6e-18 s and the node voltages by at most 41 nV. CPU time fell by 38% at 0 C and by 41% at 27 C.

The SPARSE run at 100 C of that sweep was killed by the kernel's out-of-memory killer while the machine was full. We repeated the pair at 100 C on a copy of the same netlists, with the capture edge. Both solvers again took the same 803 points and printed the same figures, the node voltages agreed within 12 nV, and CPU time fell by 44%.

KLU brings little to the offset bench, whose matrix is small. Its five samples gave the same offset with both solvers within 0.001 mV.

## Time step

An unset maximum step in `.tran` is the print step, so the slice bench's 100 ps step forces about 620 of its points, 421 of them in the quiet 40 ns before the first search. ngspice has no maximum step that changes with time, and a PWL source used as a grid would add a breakpoint, and a cut step after it, every 100 ps. We tried other maximum steps on a frozen copy of the netlists, with KLU, at 27 C.

| Maximum step | Points | CPU | eval_delay_ns | margin_mv | predict_match_margin_mv | miss_peak_v | trip_v |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 25 ps | 2,577 | 219.9 s | 0.7242 | 1735.76 | 532.66 | 0.3160 | 0.6725 |
| 50 ps | 1,359 | 145.2 s | 0.7181 | 1736.02 | 541.06 | 0.3160 | 0.6725 |
| 100 ps, as the bench runs | 815 | 96.2 s | 0.7341 | 1728.04 | 545.75 | 0.3161 | 0.6725 |
| 200 ps | 572 | 83.2 s | 0.7339 | 1730.88 | 546.99 | 0.3166 | 0.6725 |
| 400 ps | 457 | 71.8 s | 0.7339 | 1729.84 | 547.16 | 0.3165 | 0.6723 |
| 1 ns | 402 | 77.1 s | 0.7339 | 1729.86 | 548.02 | 0.3165 | 0.6714 |
| 1 ns with trtol = 1 | 911 | 149.7 s | 0.7206 | 1736.12 | 531.62 | 0.3160 | 0.6715 |

Steps of 200 ps to 1 ns stayed within 0.2 ps of the 100 ps run on eval_delay and within 2.8 mV on margin, but the 100 ps run is not free of step error itself. The truncation-error control does not hold the step down on the slow precharge ramp, so PREDICT fired 32 ps earlier at 25 ps than at 100 ps. Against 25 ps the 100 ps run is 10 ps long on eval_delay, 8 mV short on margin and 13 mV high on predict_match_margin. A larger step adds up to 2.3 mV to those errors (predict_match_margin at 1 ns) and moves trip_v by up to 1.1 mV, so it cannot be said to cost nothing. With trtol = 1 and a 1 ns maximum step the run came within 4 ps and 1 mV of the 25 ps result, but took 911 points. The other figures of these runs varied by at most 2.5 mV and 3 ps, and decisions_correct was 64 in every run. The slice bench keeps its 100 ps step.

The offset bench's `tran 5p` forces 1,320 of the 1,352 points of each bisection run. Against 2.5 ps on 30 samples, 5 ps moved one sample by one bisection step (0.195 mV), and 10 ps moved five samples, all downwards, for 30% less CPU. The bench keeps 5 ps.

The search bench was run once and was not tried with another step. Its points come mostly from the breakpoints of the 32 write slots and the key edges.

## Figures of the present decks

| Bench and run | Figures |
| --- | --- |
| search, tt | keys_correct 16, bits_correct 512, power_mw 2.3701, power_timing_mw 0.3140, key_toggles_avg 8.625 |
| slice, tt 0 C | eval_delay_ns 0.7368, margin_mv 1752.6, miss_peak_v 0.2807, predict_match_margin_mv 534.97, decisions_correct 64, predict_clear_ps 242.1 |
| slice, tt 27 C | eval_delay_ns 0.7432, margin_mv 1741.8, miss_peak_v 0.3058, predict_match_margin_mv 529.16, decisions_correct 64, predict_clear_ps 244.6 |
| slice, tt 100 C | eval_delay_ns 0.7624, margin_mv 1711.2, miss_peak_v 0.3762, predict_match_margin_mv 489.76, decisions_correct 64, predict_clear_ps 246.8 |
| offset, tt, 30 samples | offset sigma 5.15 mV, 4.1 to 7.7 s a sample on a loaded machine |

The search keys were reordered to toggle 8.625 search-line bits a search on average, against 7.25 before, so the search power above includes more search-line activity than the earlier results.
