# Starting the macro benches

An operating point of the whole macro, about 5,000 devices with bistable cells and latches, spent minutes in dynamic gmin stepping. The slice bench therefore starts with `uic` from its `.ic` table and DC supplies. VBP then starts at VDD, because its 1.2 pF decoupling sits between VBP and VDD, and the replica stack needs tens of nanoseconds to pull it to its level at ss_cold. The first search edge is at 40 ns, and the quiet time costs few time points.

The search bench ramps VDD from 0 V, so its operating point is trivial, and 80 ns of writes pass before the first search.

Each macro run holds about 4.5 GB in ngspice, because every kit device carries its own mismatch model. The Makefile runs signoff with four jobs so that four runs fit in the machine's 24 GB.

## Array supplies lost in the netlist

The first search run wrote every entry with the right pattern, but each stored one sat at 1.0 V and failed the storage check. The array's VDD had been the 129th of its 130 ports, and ngspice left it unconnected without a warning, so every cell's PMOS hung on a floating net. A row alone, and the same array with VDD and VSS moved to the front of its port list, both work, so the supplies now come first. We did not find the rule behind it. The storage check of the search bench is what catches it.
