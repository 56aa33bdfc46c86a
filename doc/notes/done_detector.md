# DONE detector at 0.7 VDD

The plan sensed the replica line with a skewed inverter at about 0.7 VDD and fired SAE at the later of CLK falling and DONE. At ss with 1.62 V and 0 C the PMOS threshold is close to VDD minus 0.7 VDD, so no CMOS inverter reaches that point. The best sizing tripped at 0.50 VDD there and 0.69 VDD at ff_hot, and its weak NMOS answered more than 1 ns after the line crossed.

SAE is now CLK low and PREDICT. PREDICT already means that the replica, about 25% heavier than any real line, has passed its trip point plus the strobe delay, so a matched line is at least 0.65 V above VREF when the sense amplifiers fire at every corner measured. The replica line loses the detector's load and the macro loses three gates.
