daematchsense slice bench: match, one-bit miss, match, a 16-bit miss turning into a match, then match and one-bit miss at 45% and at 55% CLK duty
.include $ROOT/spice/tcam_row.spice
.include $ROOT/spice/replica_row.spice
.include $ROOT/spice/tcam_array.spice
.include $ROOT/spice/tcam16x16.spice
.include $ROOT/build/stim/slice_stim.spice
.include $ROOT/build/stim/slice_ic.spice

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

* ENCODER INPUT AS BUILT
* sky130_fd_sc_hd__dfxtp_1 D pin, 1.678 fF at tt, plus 10 fF of wire. The
* encoder stands beside the east stack, so MATCH of the west stack (rows 8
* to 15) crosses the array as well, about 90 um more at 0.2 fF/um.
cmatch0 match0 0 11.7f
cmatch1 match1 0 11.7f
cmatch2 match2 0 11.7f
cmatch3 match3 0 11.7f
cmatch4 match4 0 11.7f
cmatch5 match5 0 11.7f
cmatch6 match6 0 11.7f
cmatch7 match7 0 11.7f
cmatch8 match8 0 29.7f
cmatch9 match9 0 29.7f
cmatch10 match10 0 29.7f
cmatch11 match11 0 29.7f
cmatch12 match12 0 29.7f
cmatch13 match13 0 29.7f
cmatch14 match14 0 29.7f
cmatch15 match15 0 29.7f

* TRIP POINT
* A spare slice whose line is ramped slowly (20 mV/ns) gives the trip
* inverter's threshold without a DC analysis of the whole macro.
vtripml tripml 0 pwl(0 0 62n 1.2)
xtripdc tripml vref vdd 0 0 0 0 tripmatch trip_dc vdd 0 ml_slice

.control
set num_threads=1
save v(clk) v(xmacro.rst) v(xmacro.sae) v(xmacro.predict) v(xmacro.ml_rep) v(vref) v(xmacro.vbp) v(vdd) v(tripml) v(trip_dc)
save v(xmacro.trip0) v(xmacro.trip1) v(xmacro.trip2) v(xmacro.trip3) v(xmacro.trip4) v(xmacro.trip5) v(xmacro.trip6) v(xmacro.trip7) v(xmacro.trip8) v(xmacro.trip9) v(xmacro.trip10) v(xmacro.trip11) v(xmacro.trip12) v(xmacro.trip13) v(xmacro.trip14) v(xmacro.trip15)
save v(xmacro.ml0) v(xmacro.ml1) v(xmacro.ml2) v(xmacro.ml3) v(xmacro.ml4) v(xmacro.ml5) v(xmacro.ml6) v(xmacro.ml7) v(xmacro.ml8) v(xmacro.ml9) v(xmacro.ml10) v(xmacro.ml11) v(xmacro.ml12) v(xmacro.ml13) v(xmacro.ml14) v(xmacro.ml15)
save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
run
let points = length(time)
echo "sim_points = $&points"

set wr_singlescale
set wr_vecnames
wrdata slice.dat v(clk) v(xmacro.rst) v(xmacro.sae) v(xmacro.predict) v(xmacro.ml0) v(xmacro.ml1) v(xmacro.ml2) v(xmacro.ml3) v(xmacro.ml4) v(xmacro.ml5) v(xmacro.ml6) v(xmacro.ml7) v(xmacro.ml8) v(xmacro.ml9) v(xmacro.ml10) v(xmacro.ml11) v(xmacro.ml12) v(xmacro.ml13) v(xmacro.ml14) v(xmacro.ml15) v(xmacro.ml_rep) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(vref) v(xmacro.vbp) v(vdd) v(xmacro.trip0) v(xmacro.trip1) v(xmacro.trip2) v(xmacro.trip3) v(xmacro.trip4) v(xmacro.trip5) v(xmacro.trip6) v(xmacro.trip7) v(xmacro.trip8) v(xmacro.trip9) v(xmacro.trip10) v(xmacro.trip11) v(xmacro.trip12) v(xmacro.trip13) v(xmacro.trip14) v(xmacro.trip15)
let sweep = v(tripml)
setscale sweep
wrdata trip_dc.dat v(trip_dc)

* CPU TIME
* ngspice reports wall time alone, so the post reads the tick rate and this
* process's /proc stat line (PPID is ngspice under its shell). Backquotes
* would be expanded by ngspice itself, so each goes on its own line.
shell getconf CLK_TCK | tee cpu.txt
shell cat /proc/${PPID}/stat | tee -a cpu.txt
.endc
.end
