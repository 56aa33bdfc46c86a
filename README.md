# daematchsense

daematchsense is a 16-entry by 16-bit NOR ternary CAM search macro on SKY130 at 1.8 V, for access-control and prefix lookup tables. A search compares a 16-bit key with all entries at once and returns the lowest matching entry's address and a hit flag, within a 5 ns search cycle (200 MHz). The match lines use early predict-and-terminate precharge. Each line charges through a current-limited PMOS source that is weaker than one compare stack. A replica line, heavier than any real line, times a predict strobe, and every line still below its trip inverter's threshold at that strobe has its source cut, so a missing line never swings.

## Block diagram

```
 KEY[15:0] --> sl_drv x16 --> SL/SLB ----------------------------+
 WDX,WDY[15:0] --> bl_drv x32 --> BLX/BLXB/BLY/BLYB --------------+
 WL_SEL[15:0] --> wl_drv x16 --> WL ------------------------------+
                                                                  v
 CLK --> timing_gen --RST,PRE,PREDICT,SAE-+     tcam_array (16 x tcam_row of 16 tcam_cell)
           ^ TRIP                         |           | ML[15:0]
           +-- replica_row + ml_slice ----+           v
 ml_bias --VBP (1.2 pF to VDD)--------> ml_slice x16 (ml_ctrl + ml_sa) --MATCH--> tcam_prienc --> HIT, ADDR
 VREF (pin, 1.1 pF on chip) ------------^                                         (SystemVerilog, d_cosim)
```

| Block | Source | Contents |
| --- | --- | --- |
| tcam_cell | xschem | Two 6T cells (X, Y) on one word line, stack A (X over SLB) and stack B (Y over SL) |
| tcam_dummy | xschem | Compare stacks of a matching bit, for the replica line |
| ml_ctrl | xschem | Reset NMOS, mirrored source and its switch, skewed trip inverter, predict latch |
| ml_sa | xschem | StrongARM latch with an ABBA lvt input pair, NAND SR latch, output buffer |
| ml_slice | xschem | ml_ctrl and ml_sa |
| ml_bias | xschem | Replica compare stack into three diode units, 1.2 pF MIM to VDD |
| timing_gen | xschem | Clock buffer, RST pulse, PRE, predict strobe, SAE |
| wl_drv, bl_drv, sl_drv | xschem | Inverter chains |
| tcam_row, replica_row, tcam_array, tcam16x16 | SPICE (spice/) | Assembly with wire estimates |
| tcam_prienc | SystemVerilog (rtl/) | Registered lowest-index encoder with hit flag |

## Search cycle

The rising edge of CLK starts a search and the falling edge evaluates. RST (about 0.4 ns at tt) clears the predict latches and empties the lines, then PRE turns the sources on. When the replica line passes its trip inverter, PREDICT follows after a short delay and every line still below its own trip point is cut. SAE rises when CLK is low and PREDICT is high, each StrongARM latch compares its line with VREF, and MATCH holds the result until the next evaluation. The encoder registers MATCH on the next rising edge. Writes use 2.5 ns slots with CLK held low.

| Stored value | X | Y | Matches key bit |
| --- | --- | --- | --- |
| 1 | 1 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| don't care | 0 | 0 | 0 and 1 |
| never (entry off) | 1 | 1 | neither |

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| CLK | input | Search clock, 200 MHz. Held low during writes. |
| KEY[15:0] | input | Search key, valid within 0.3 ns after the rising edge |
| VREF | input | Sense reference, 0.5 VDD, from up to 2 kOhm |
| WL_SEL[15:0] | input | One-hot write row select, pulse of at least 1.5 ns |
| WDX[15:0], WDY[15:0] | input | Write data for the X and Y planes |
| MATCH[15:0] | output | Latched sense result of each line |
| VDD, VDDT, VSS | supply | 1.62 to 1.98 V. VDDT feeds timing_gen alone. |
| HIT, ADDR[3:0] | output | From tcam_prienc, registered on the rising edge after evaluation |

## Results

RESULTS_TABLE

## Building and testing

The project needs the tools of this machine image: xschem, ngspice 45 with its d_cosim and ivlng code models, Icarus Verilog, Tcl 8.6 with tcllib, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make        # xschem netlists, the encoder for d_cosim, the bench stimuli
make test   # tcltest tests, then signoff run on signoff/daematchsense.toml
```

`.ci/run` does the same from a clean clone and prints `signoff/pending`. A full run takes about 40 minutes on 8 cores, with four ngspice runs at a time because each macro run holds about 4.5 GB.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | Leaf schematics |
| spice/ | Hand-written levels and the encoder's co-simulation wrapper |
| rtl/ | tcam_prienc |
| benches/ | ngspice decks and the tables that drive them |
| tcl/ | Stimulus generator and measurements |
| tests/ | tcltest tests, their cases and planted faults |
| signoff/ | Configuration, locked limits, pending list |
| doc/ | Design review and notes on design failures |
