# Predict strobe left high into the next precharge

The first timing_gen delayed the replica's trip output through a chain of long-channel inverters and gated only the last NOR with RST. When RST emptied the replica, the chain still held the previous cycle's edge, so PREDICT rose again right after RST and cut every line at the start of precharge. Every line then read as a miss.

The strobe now needs the replica's trip output to be seen high after RST (a NOR latch that RST clears) before it can fire, and RST also forces the last NOR low. The long-channel stages were removed. The strobe is now a NOR of the armed latch and the replica's trip output, gated by a NAND with RST inverted, which brought it from 1.2 ns to about 0.4 ns after the replica's trip at ss_cold. That took the one-bit miss delay at ss and 0 C from 2.02 ns, just over the 2.0 ns row, to about 1.7 ns.

At ss_cold the trip inverter's weak PMOS did not bring TRIP back up within RST, so the strobe was never armed and no line was cut. Each slice now sets TRIP high through a small PMOS while RST is high.
