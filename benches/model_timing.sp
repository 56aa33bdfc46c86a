daematchsense model block run: timing_gen strobes, replica line and sense delay against line level
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/tcam_row.spice
.include $ROOT/spice/replica_row.spice

* SOLVER
.options klu

* SUPPLIES AND VREF
vvdd vdd 0 {vdd}
vvddt vddt 0 {vdd}
vvref vref_src 0 {vdd/2}
rvref vref_src vref 2k
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

* CLOCK
* Rising edges at 5, 10, 15 and 20 ns. The third search is high for 1 ns
* alone, so that CLK falls before PREDICT and SAE waits for the strobe. The
* last is high for 4 ns, so that CLK falls after PREDICT even at ss_cold and
* SAE follows CLK.
vclk clk_src 0 PWL(0 0 4.95n 0 5.05n {vdd} 7.45n {vdd} 7.55n 0 9.95n 0 10.05n {vdd}
+ 12.45n {vdd} 12.55n 0 14.95n 0 15.05n {vdd} 15.95n {vdd} 16.05n 0 19.95n 0
+ 20.05n {vdd} 23.95n {vdd} 24.05n 0)
rclk clk_src clk 200

* TIMING, BIAS AND REPLICA
* As in the macro, the replica slice has PREDICT and SAE tied low.
xtiming clk trip_rep rst pre predict sae vddt 0 timing_gen
xbias vbp vdd 0 ml_bias
xreplica ml_rep vdd 0 replica_row
xslicerep ml_rep vref vbp rst pre 0 0 match_rep trip_rep vdd 0 ml_slice

* CONTROL WIRES
crst rst 0 12f
cpre pre 0 12f
cpredict predict 0 12f
csae sae 0 12f
cvbp vbp 0 12f
ctrip trip_rep 0 3f

* RISING LINE
* A matched row (line M of the slice table under its own key) charges from
* its own slice, so that the level at which a rising line's TRIP falls can
* be read. RST, PRE and VBP reach it through unity-gain copies, which keep
* its load off the strobe and bias nets, and its PREDICT and SAE are tied low.
erstrise rst_rise 0 rst 0 1
eprerise pre_rise 0 pre 0 1
evbprise vbp_rise 0 vbp 0 1
xslicerise ml_rise vref vbp_rise rst_rise pre_rise 0 0 match_rise trip_rise vdd 0 ml_slice
xrise 0 ml_rise
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 vdd 0 0 0 vdd vdd vdd 0 0 vdd 0 vdd vdd vdd
+ 0 vdd 0 vdd vdd vdd 0 0 0 vdd vdd 0 vdd 0 0 0
+ vdd 0 tcam_row
* The storage nodes are held, as in the line run
vrisehold1 xrise.xcell0.qx 0 {vdd}
vrisehold2 xrise.xcell0.qxb 0 0
vrisehold3 xrise.xcell0.qy 0 0
vrisehold4 xrise.xcell0.qyb 0 {vdd}
vrisehold5 xrise.xcell1.qx 0 0
vrisehold6 xrise.xcell1.qxb 0 {vdd}
vrisehold7 xrise.xcell1.qy 0 {vdd}
vrisehold8 xrise.xcell1.qyb 0 0
vrisehold9 xrise.xcell2.qx 0 {vdd}
vrisehold10 xrise.xcell2.qxb 0 0
vrisehold11 xrise.xcell2.qy 0 0
vrisehold12 xrise.xcell2.qyb 0 {vdd}
vrisehold13 xrise.xcell3.qx 0 0
vrisehold14 xrise.xcell3.qxb 0 {vdd}
vrisehold15 xrise.xcell3.qy 0 {vdd}
vrisehold16 xrise.xcell3.qyb 0 0
vrisehold17 xrise.xcell4.qx 0 0
vrisehold18 xrise.xcell4.qxb 0 {vdd}
vrisehold19 xrise.xcell4.qy 0 {vdd}
vrisehold20 xrise.xcell4.qyb 0 0
vrisehold21 xrise.xcell5.qx 0 0
vrisehold22 xrise.xcell5.qxb 0 {vdd}
vrisehold23 xrise.xcell5.qy 0 {vdd}
vrisehold24 xrise.xcell5.qyb 0 0
vrisehold25 xrise.xcell6.qx 0 {vdd}
vrisehold26 xrise.xcell6.qxb 0 0
vrisehold27 xrise.xcell6.qy 0 0
vrisehold28 xrise.xcell6.qyb 0 {vdd}
vrisehold29 xrise.xcell7.qx 0 {vdd}
vrisehold30 xrise.xcell7.qxb 0 0
vrisehold31 xrise.xcell7.qy 0 0
vrisehold32 xrise.xcell7.qyb 0 {vdd}
vrisehold33 xrise.xcell8.qx 0 {vdd}
vrisehold34 xrise.xcell8.qxb 0 0
vrisehold35 xrise.xcell8.qy 0 0
vrisehold36 xrise.xcell8.qyb 0 {vdd}
vrisehold37 xrise.xcell9.qx 0 0
vrisehold38 xrise.xcell9.qxb 0 {vdd}
vrisehold39 xrise.xcell9.qy 0 {vdd}
vrisehold40 xrise.xcell9.qyb 0 0
vrisehold41 xrise.xcell10.qx 0 0
vrisehold42 xrise.xcell10.qxb 0 {vdd}
vrisehold43 xrise.xcell10.qy 0 {vdd}
vrisehold44 xrise.xcell10.qyb 0 0
vrisehold45 xrise.xcell11.qx 0 {vdd}
vrisehold46 xrise.xcell11.qxb 0 0
vrisehold47 xrise.xcell11.qy 0 0
vrisehold48 xrise.xcell11.qyb 0 {vdd}
vrisehold49 xrise.xcell12.qx 0 0
vrisehold50 xrise.xcell12.qxb 0 {vdd}
vrisehold51 xrise.xcell12.qy 0 {vdd}
vrisehold52 xrise.xcell12.qyb 0 0
vrisehold53 xrise.xcell13.qx 0 {vdd}
vrisehold54 xrise.xcell13.qxb 0 0
vrisehold55 xrise.xcell13.qy 0 0
vrisehold56 xrise.xcell13.qyb 0 {vdd}
vrisehold57 xrise.xcell14.qx 0 {vdd}
vrisehold58 xrise.xcell14.qxb 0 0
vrisehold59 xrise.xcell14.qy 0 0
vrisehold60 xrise.xcell14.qyb 0 {vdd}
vrisehold61 xrise.xcell15.qx 0 {vdd}
vrisehold62 xrise.xcell15.qxb 0 0
vrisehold63 xrise.xcell15.qy 0 0
vrisehold64 xrise.xcell15.qyb 0 {vdd}

* SENSE SLICES
* Sixteen slices load the strobes as the macro's do. Each line is held through
* 100 Ohm at VREF plus or minus 5 to 700 mV, and the sign swaps 0.2 ns after
* every rising edge, so every MATCH switches in every search. Slices 0 to 7
* start above VREF and slices 8 to 15 below it.
vml0 ml0_src 0 PWL(0 {vdd/2+0.005} 10.15n {vdd/2+0.005} 10.25n {vdd/2-0.005} 15.15n {vdd/2-0.005} 15.25n {vdd/2+0.005} 20.15n {vdd/2+0.005} 20.25n {vdd/2-0.005})
rml0 ml0_src ml0 100
xslice0 ml0 vref vbp rst pre predict sae match0 trip0 vdd 0 ml_slice
cmatch0 match0 0 11.7f
vml1 ml1_src 0 PWL(0 {vdd/2+0.01} 10.15n {vdd/2+0.01} 10.25n {vdd/2-0.01} 15.15n {vdd/2-0.01} 15.25n {vdd/2+0.01} 20.15n {vdd/2+0.01} 20.25n {vdd/2-0.01})
rml1 ml1_src ml1 100
xslice1 ml1 vref vbp rst pre predict sae match1 trip1 vdd 0 ml_slice
cmatch1 match1 0 11.7f
vml2 ml2_src 0 PWL(0 {vdd/2+0.02} 10.15n {vdd/2+0.02} 10.25n {vdd/2-0.02} 15.15n {vdd/2-0.02} 15.25n {vdd/2+0.02} 20.15n {vdd/2+0.02} 20.25n {vdd/2-0.02})
rml2 ml2_src ml2 100
xslice2 ml2 vref vbp rst pre predict sae match2 trip2 vdd 0 ml_slice
cmatch2 match2 0 11.7f
vml3 ml3_src 0 PWL(0 {vdd/2+0.05} 10.15n {vdd/2+0.05} 10.25n {vdd/2-0.05} 15.15n {vdd/2-0.05} 15.25n {vdd/2+0.05} 20.15n {vdd/2+0.05} 20.25n {vdd/2-0.05})
rml3 ml3_src ml3 100
xslice3 ml3 vref vbp rst pre predict sae match3 trip3 vdd 0 ml_slice
cmatch3 match3 0 11.7f
vml4 ml4_src 0 PWL(0 {vdd/2+0.1} 10.15n {vdd/2+0.1} 10.25n {vdd/2-0.1} 15.15n {vdd/2-0.1} 15.25n {vdd/2+0.1} 20.15n {vdd/2+0.1} 20.25n {vdd/2-0.1})
rml4 ml4_src ml4 100
xslice4 ml4 vref vbp rst pre predict sae match4 trip4 vdd 0 ml_slice
cmatch4 match4 0 11.7f
vml5 ml5_src 0 PWL(0 {vdd/2+0.2} 10.15n {vdd/2+0.2} 10.25n {vdd/2-0.2} 15.15n {vdd/2-0.2} 15.25n {vdd/2+0.2} 20.15n {vdd/2+0.2} 20.25n {vdd/2-0.2})
rml5 ml5_src ml5 100
xslice5 ml5 vref vbp rst pre predict sae match5 trip5 vdd 0 ml_slice
cmatch5 match5 0 11.7f
vml6 ml6_src 0 PWL(0 {vdd/2+0.4} 10.15n {vdd/2+0.4} 10.25n {vdd/2-0.4} 15.15n {vdd/2-0.4} 15.25n {vdd/2+0.4} 20.15n {vdd/2+0.4} 20.25n {vdd/2-0.4})
rml6 ml6_src ml6 100
xslice6 ml6 vref vbp rst pre predict sae match6 trip6 vdd 0 ml_slice
cmatch6 match6 0 11.7f
vml7 ml7_src 0 PWL(0 {vdd/2+0.7} 10.15n {vdd/2+0.7} 10.25n {vdd/2-0.7} 15.15n {vdd/2-0.7} 15.25n {vdd/2+0.7} 20.15n {vdd/2+0.7} 20.25n {vdd/2-0.7})
rml7 ml7_src ml7 100
xslice7 ml7 vref vbp rst pre predict sae match7 trip7 vdd 0 ml_slice
cmatch7 match7 0 11.7f
vml8 ml8_src 0 PWL(0 {vdd/2-0.005} 10.15n {vdd/2-0.005} 10.25n {vdd/2+0.005} 15.15n {vdd/2+0.005} 15.25n {vdd/2-0.005} 20.15n {vdd/2-0.005} 20.25n {vdd/2+0.005})
rml8 ml8_src ml8 100
xslice8 ml8 vref vbp rst pre predict sae match8 trip8 vdd 0 ml_slice
cmatch8 match8 0 11.7f
vml9 ml9_src 0 PWL(0 {vdd/2-0.01} 10.15n {vdd/2-0.01} 10.25n {vdd/2+0.01} 15.15n {vdd/2+0.01} 15.25n {vdd/2-0.01} 20.15n {vdd/2-0.01} 20.25n {vdd/2+0.01})
rml9 ml9_src ml9 100
xslice9 ml9 vref vbp rst pre predict sae match9 trip9 vdd 0 ml_slice
cmatch9 match9 0 11.7f
vml10 ml10_src 0 PWL(0 {vdd/2-0.02} 10.15n {vdd/2-0.02} 10.25n {vdd/2+0.02} 15.15n {vdd/2+0.02} 15.25n {vdd/2-0.02} 20.15n {vdd/2-0.02} 20.25n {vdd/2+0.02})
rml10 ml10_src ml10 100
xslice10 ml10 vref vbp rst pre predict sae match10 trip10 vdd 0 ml_slice
cmatch10 match10 0 11.7f
vml11 ml11_src 0 PWL(0 {vdd/2-0.05} 10.15n {vdd/2-0.05} 10.25n {vdd/2+0.05} 15.15n {vdd/2+0.05} 15.25n {vdd/2-0.05} 20.15n {vdd/2-0.05} 20.25n {vdd/2+0.05})
rml11 ml11_src ml11 100
xslice11 ml11 vref vbp rst pre predict sae match11 trip11 vdd 0 ml_slice
cmatch11 match11 0 11.7f
vml12 ml12_src 0 PWL(0 {vdd/2-0.1} 10.15n {vdd/2-0.1} 10.25n {vdd/2+0.1} 15.15n {vdd/2+0.1} 15.25n {vdd/2-0.1} 20.15n {vdd/2-0.1} 20.25n {vdd/2+0.1})
rml12 ml12_src ml12 100
xslice12 ml12 vref vbp rst pre predict sae match12 trip12 vdd 0 ml_slice
cmatch12 match12 0 11.7f
vml13 ml13_src 0 PWL(0 {vdd/2-0.2} 10.15n {vdd/2-0.2} 10.25n {vdd/2+0.2} 15.15n {vdd/2+0.2} 15.25n {vdd/2-0.2} 20.15n {vdd/2-0.2} 20.25n {vdd/2+0.2})
rml13 ml13_src ml13 100
xslice13 ml13 vref vbp rst pre predict sae match13 trip13 vdd 0 ml_slice
cmatch13 match13 0 11.7f
vml14 ml14_src 0 PWL(0 {vdd/2-0.4} 10.15n {vdd/2-0.4} 10.25n {vdd/2+0.4} 15.15n {vdd/2+0.4} 15.25n {vdd/2-0.4} 20.15n {vdd/2-0.4} 20.25n {vdd/2+0.4})
rml14 ml14_src ml14 100
xslice14 ml14 vref vbp rst pre predict sae match14 trip14 vdd 0 ml_slice
cmatch14 match14 0 11.7f
vml15 ml15_src 0 PWL(0 {vdd/2-0.7} 10.15n {vdd/2-0.7} 10.25n {vdd/2+0.7} 15.15n {vdd/2+0.7} 15.25n {vdd/2-0.7} 20.15n {vdd/2-0.7} 20.25n {vdd/2+0.7})
rml15 ml15_src ml15 100
xslice15 ml15 vref vbp rst pre predict sae match15 trip15 vdd 0 ml_slice
cmatch15 match15 0 11.7f

* The operating point is solved, so VBP starts settled. Search 0 clears
* every latch and only searches 1 to 3 are measured.
.tran 10p 27n

.control
set num_threads=1
save v(clk) v(rst) v(pre) v(predict) v(sae) v(ml_rep) v(trip_rep) v(vref) v(xslicerep.$SWITCH) v(xslice7.$SWITCH)
save v(ml_rise) v(trip_rise)
save v(trip0) v(trip1) v(trip2) v(trip3) v(trip4) v(trip5) v(trip6) v(trip7) v(trip8) v(trip9) v(trip10) v(trip11) v(trip12) v(trip13) v(trip14) v(trip15)
save v(ml0) v(ml1) v(ml2) v(ml3) v(ml4) v(ml5) v(ml6) v(ml7) v(ml8) v(ml9) v(ml10) v(ml11) v(ml12) v(ml13) v(ml14) v(ml15)
save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
run
set wr_singlescale
set wr_vecnames
wrdata timing.dat v(clk) v(rst) v(pre) v(predict) v(sae) v(ml_rep) v(trip_rep) v(vref) v(xslicerep.$SWITCH) v(xslice7.$SWITCH) v(ml0) v(ml1) v(ml2) v(ml3) v(ml4) v(ml5) v(ml6) v(ml7) v(ml8) v(ml9) v(ml10) v(ml11) v(ml12) v(ml13) v(ml14) v(ml15) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(ml_rise) v(trip_rise) v(trip0) v(trip1) v(trip2) v(trip3) v(trip4) v(trip5) v(trip6) v(trip7) v(trip8) v(trip9) v(trip10) v(trip11) v(trip12) v(trip13) v(trip14) v(trip15)
.endc
.end
