daematchsense model search: the search table preset by .ic, then its 16 keys through the encoder
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/tcam_row.spice
.include $ROOT/spice/replica_row.spice
.include $ROOT/spice/tcam_array.spice
.include $ROOT/spice/tcam16x16.spice
.include prienc_cosim.spice
.include model_search_stim.spice
.include model_search_ic.spice

* SOLVER
.options klu

* VREF
vvref vref_src 0 {vdd/2}
rvref vref_src vref 2k

* MACRO
xmacro clk
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ vref
+ wl_sel0 wl_sel1 wl_sel2 wl_sel3 wl_sel4 wl_sel5 wl_sel6 wl_sel7 wl_sel8 wl_sel9 wl_sel10 wl_sel11 wl_sel12 wl_sel13 wl_sel14 wl_sel15
+ wdx0 wdx1 wdx2 wdx3 wdx4 wdx5 wdx6 wdx7 wdx8 wdx9 wdx10 wdx11 wdx12 wdx13 wdx14 wdx15
+ wdy0 wdy1 wdy2 wdy3 wdy4 wdy5 wdy6 wdy7 wdy8 wdy9 wdy10 wdy11 wdy12 wdy13 wdy14 wdy15
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ vdd vddt 0 tcam16x16

* ENCODER
* The wrapper holds the encoder's input load on every MATCH.
xencoder clk rst_n
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ hit addr0 addr1 addr2 addr3 vdd 0 tcam_prienc_cosim

.control
set num_threads=1
save v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(xmacro.sae) v(xmacro.predict) v(xmacro.ml_rep)
save v(xmacro.ml0) v(xmacro.ml1) v(xmacro.ml2) v(xmacro.ml3) v(xmacro.ml4) v(xmacro.ml5) v(xmacro.ml6) v(xmacro.ml7) v(xmacro.ml8) v(xmacro.ml9) v(xmacro.ml10) v(xmacro.ml11) v(xmacro.ml12) v(xmacro.ml13) v(xmacro.ml14) v(xmacro.ml15)
save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
run
let points = length(time)
echo "search points $&points"

set wr_singlescale
set wr_vecnames
wrdata search.dat v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(xmacro.sae) v(xmacro.predict) v(xmacro.ml_rep) v(xmacro.ml0) v(xmacro.ml1) v(xmacro.ml2) v(xmacro.ml3) v(xmacro.ml4) v(xmacro.ml5) v(xmacro.ml6) v(xmacro.ml7) v(xmacro.ml8) v(xmacro.ml9) v(xmacro.ml10) v(xmacro.ml11) v(xmacro.ml12) v(xmacro.ml13) v(xmacro.ml14) v(xmacro.ml15) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)

* CPU TIME
* ngspice reports wall time alone, so the bench reads the tick rate and this
* process's /proc stat line (PPID is ngspice under its shell). Backquotes
* would be expanded by ngspice itself, so each goes on its own line.
shell getconf CLK_TCK | tee cpu.txt
shell cat /proc/${PPID}/stat | tee -a cpu.txt
.endc
.end
