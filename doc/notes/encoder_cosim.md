# Encoder co-simulation in ngspice

The priority encoder runs in transistor benches as its own RTL. `mk/rtl.mk` compiles `rtl/tcam_prienc.sv` with Icarus into `build/rtl/tcam_prienc.vvp`, and the subcircuit `tcam_prienc_cosim` loads that file through a `d_cosim` instance with `simulation="ivlng"`.

## Bridges

| Stage | Model | Setting |
| --- | --- | --- |
| MATCH pin load | capacitor to VSS | 11.7 fF (dfxtp_1 D pin, 1.678 fF at tt, plus 10 fF of wire) |
| Inputs | adc_bridge on V(pin, VSS) | threshold vdd/2, 20 ps delay |
| Encoder | d_cosim | 0.5 ns from CLK to outputs |
| Outputs | dac_bridge to V(pin, VSS) | 0 to vdd, 100 ps edges |

Both input limits sit at vdd/2, so an input is never unknown. This matters because Verilog takes a change of CLK from 0 to x as a rising edge. The thresholds and the output high level are `{vdd}` expressions, which numparam resolves in these `.model` lines. The test runs at 1.62 V as well as 1.80 V, where a fixed 0.9 V threshold would read 0.55 vdd as low and a fixed 1.8 V output would miss the supply rail.

Icarus hands d_cosim the ports in declaration order, each vector MSB first. The input list is therefore CLK, RST_N, MATCH15 down to MATCH0, and the output list HIT, ADDR3 down to ADDR0.

## Finding the compiled file

ngspice expands environment variables in `.include` paths, but not in the strings of a `.model` line. It also lowers the case of those strings. With `sim_args=["$ROOT/build/rtl/tcam_prienc.vvp"]` run by hand, Icarus looks for `$root/build/...`, finds nothing, and ngspice either goes on with the encoder outputs stuck low or hangs.

signoff replaces `$ROOT` with the project root when it reads a deck and links the file into the run folder, so the wrapper keeps the literal `$ROOT`. A deck run outside signoff must do the same. The encoder test replaces `$ROOT` with the relative path from its run folder to the root, which survives the lowering of case. It checks that the file exists before ngspice starts and kills a run that takes over a minute.

## Behaviour to expect in benches

- HIT and ADDR read low until the first rising edge of CLK, with or without reset, because d_cosim starts its outputs at zero and Icarus reports no change while the registers hold x.
- Reset is synchronous. RST_N must be low at a rising edge to clear the registers.
- The encoder draws no current from VDD, so its switching power is not in the power row.
- CLK and RST_N carry no load inside the wrapper.

## Test

`tclsh tests/prienc.test` runs the deck in `tests/cases/prienc_cosim.cir` at 1.80 V and 1.62 V and checks HIT and ADDR at 15 sample times, each within 5% of vdd of a rail. The cases are:

- reset with every line matching, and later with one line matching
- bit 0 alone, bit 15 alone, one match and several matches
- no match right after a hit
- a pattern set 0.2 ns after a rising edge, which is not seen until the next edge
- a pattern set 0.3 ns before a rising edge
- reset asserted between edges, which has no effect until the edge
- MATCH0 alone at 0.55 and at 0.45 of vdd

The whole file takes about 0.7 s.
