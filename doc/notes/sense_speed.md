# SAE to OUT delay

The first sizing took 445 ps from SAE to OUT at tt with a 100 mV input, against an aim of well under 0.5 ns. About 110 ps went in the local SAE buffer, which drove the compensation devices with a small second stage. The latch devices at L = 0.25 um regenerated slowly, and the SR latch with 1 um devices took 180 ps more.

The buffer was widened to 3/1.5 and 8/4 um, the latch NMOS and PMOS moved to minimum length at the same area (3.4 um and 2 um wide), and the NAND and output devices were widened. The delay is now 378 ps at tt and 572 ps at ss_cold. The match path still passes through three gates after the StrongARM and the miss path through two.
