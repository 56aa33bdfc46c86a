* ml_slice alone: eight evaluations with the line held at a match, a one-bit miss and 30 mV around VREF
.csparam half={vdd/2}
.csparam high_level={0.8*vdd}
.csparam low_level={0.2*vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref reference 0 {vdd/2}
rref reference vref 2k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

* SOURCE BIAS
* Three diode units into 20 kOhm bias the two source units of the slice.
xmd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmd3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
rbias vbp 0 20k
xcbias vbp vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1

* MATCH LINE DRIVE
* One level a cycle of 5 ns, through 100 Ohm. The open source still lifts the line by 2 to 4 mV.
* Cycles: match, miss, VREF+30m, VREF-30m, VREF-30m, VREF+30m, miss, match.
vline drive 0 pwl(
+ 0n {vdd-0.1} 4.95n {vdd-0.1}
+ 5n 0.2 9.95n 0.2
+ 10n {vdd/2+0.03} 14.95n {vdd/2+0.03}
+ 15n {vdd/2-0.03} 24.95n {vdd/2-0.03}
+ 25n {vdd/2+0.03} 29.95n {vdd/2+0.03}
+ 30n 0.2 34.95n 0.2
+ 35n {vdd-0.1} 40n {vdd-0.1})
rline drive ml 100

* CONTROLS
* RST pulse, then PRE, then PREDICT, then SAE, every 5 ns with 100 ps edges through 200 Ohm.
vrst rst_drive 0 pulse(0 {vdd} 0.1n 100p 100p 0.3n 5n)
vpre pre_drive 0 pulse(0 {vdd} 0.6n 100p 100p 4.1n 5n)
vpredict predict_drive 0 pulse(0 {vdd} 1.6n 100p 100p 3.1n 5n)
vsae sae_drive 0 pulse(0 {vdd} 2.6n 100p 100p 2.1n 5n)
rrst rst_drive rst 200
rpre pre_drive pre 200
rpredict predict_drive predict 200
rsae sae_drive sae 200

xslice ml vref vbp rst pre predict sae match trip vdd 0 ml_slice
cmatch match 0 11.7f

.control
set num_threads=1
save v(match) v(sae) v(ml)
tran 2p 40n

* DECISIONS
* MATCH is read 0.1 ns before SAE falls, and must be past 80% or 20% of VDD.
meas tran match1 find v(match) at=4.7n
meas tran match2 find v(match) at=9.7n
meas tran match3 find v(match) at=14.7n
meas tran match4 find v(match) at=19.7n
meas tran match5 find v(match) at=24.7n
meas tran match6 find v(match) at=29.7n
meas tran match7 find v(match) at=34.7n
meas tran match8 find v(match) at=39.7n
let decisions_correct = (match1 gt high_level) + (match2 lt low_level) + (match3 gt high_level) + (match4 lt low_level) + (match5 lt low_level) + (match6 gt high_level) + (match7 lt low_level) + (match8 gt high_level)
echo "decisions_correct = $&decisions_correct"

* SAE TO MATCH
* The two evaluations at VREF+30m that follow a low MATCH, and the first at VREF-30m after a high one.
meas tran rise_delay trig v(sae) val=half rise=1 td=12n targ v(match) val=half rise=1 td=12n
meas tran fall_delay trig v(sae) val=half rise=1 td=17n targ v(match) val=half fall=1 td=17n
let sae_to_match_rise_ns = rise_delay * 1e9
let sae_to_match_fall_ns = fall_delay * 1e9
echo "sae_to_match_rise_ns = $&sae_to_match_rise_ns"
echo "sae_to_match_fall_ns = $&sae_to_match_fall_ns"
.endc
.end
