# One-bit miss held at VBP by a 1:1 mirror

With the source mirrored 1:1 from the replica stack, a line with one conducting stack must carry exactly the replica's current, so it settles at the replica's drain voltage, which is VBP. Once the mirror was made wide for headroom, VBP rose to about 0.55 V at tt and the one-bit miss sat only 23 mV under the trip point at 100 C.

ml_bias now has three diode units against two source units in each slice, so a source gives two thirds of the replica current and a one-bit miss settles well below VBP.
