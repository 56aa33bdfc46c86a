# Generated device cells that share a name

The drawn slice takes every transistor from the kit's generator in Magic, one cell for each set of width, length and guard ring. When guard rings were kept to the ends of each device group, Magic's own check found 237 errors in the first build, all of them poly, diffusion and contact rules where nothing should have touched. The generator had handed out one cell name, `sky130_fd_pr__pfet_01v8_7ZN4MJ`, for a 2 um pfet without a ring and for a 3 um pfet with one. Saving the second cell replaced the first, so seven places drawn for the small device held the large ringed one, which overlapped its neighbours.

The script now renames each generated cell at once after its own parameters (`ml_slice_pfet_w2p0_l0p15_g0` and so on), before the next one is made. The first drawn version, with a ring on every device, had no such clash and passed LVS, but only by chance.

We also found that `dict incr` returns the whole dictionary, not the count, so the instance names of that first version carried the dictionary text. LVS does not compare instance names, and the script now reads the count back with `dict get`.
