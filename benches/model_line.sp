daematchsense model block run: line currents, capacitances and trip point against line voltage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/tcam_row.spice
.include $ROOT/spice/replica_row.spice

* SOLVER
.options klu

* SUPPLY AND SWEPT LINE
vvdd vdd 0 {vdd}
vvref vref 0 {vdd/2}
vline line 0 dc 0 ac 1

* Each fixture hangs on the swept line through its own ammeter, so one sweep
* gives every curve. Currents are positive into the fixture.

* SLICE WITH ITS SOURCE ON
xbias vbp vdd 0 ml_bias
vmon line ml_on 0
xon ml_on vref vbp 0 vdd 0 0 match_on trip_on vdd 0 ml_slice

* SLICE WITH ITS SOURCE OFF
vmoff line ml_off 0
xoff ml_off vref vbp 0 0 0 0 match_off trip_off vdd 0 ml_slice

* ROWS
* Both rows store entry 1110100111000101 (line M of the slice table). The
* first sees its own key, the second the key with column 15 flipped, so it
* holds one conducting stack at the far end of the line.
vmmatch line ml_match 0
vmmiss line ml_miss 0
xmatch 0 ml_match
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 vdd 0 0 0 vdd vdd vdd 0 0 vdd 0 vdd vdd vdd
+ 0 vdd 0 vdd vdd vdd 0 0 0 vdd vdd 0 vdd 0 0 0
+ vdd 0 tcam_row
xmiss 0 ml_miss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 vdd 0 0 0 vdd vdd vdd 0 0 vdd 0 vdd vdd 0
+ 0 vdd 0 vdd vdd vdd 0 0 0 vdd vdd 0 vdd 0 0 vdd
+ vdd 0 tcam_row
* STORAGE
* The storage nodes are held by sources, because a free cell can flip while
* the sweep steps its line through the compare stacks.
vhold1 xmatch.xcell0.qx 0 {vdd}
vhold2 xmatch.xcell0.qxb 0 0
vhold3 xmatch.xcell0.qy 0 0
vhold4 xmatch.xcell0.qyb 0 {vdd}
vhold5 xmatch.xcell1.qx 0 0
vhold6 xmatch.xcell1.qxb 0 {vdd}
vhold7 xmatch.xcell1.qy 0 {vdd}
vhold8 xmatch.xcell1.qyb 0 0
vhold9 xmatch.xcell2.qx 0 {vdd}
vhold10 xmatch.xcell2.qxb 0 0
vhold11 xmatch.xcell2.qy 0 0
vhold12 xmatch.xcell2.qyb 0 {vdd}
vhold13 xmatch.xcell3.qx 0 0
vhold14 xmatch.xcell3.qxb 0 {vdd}
vhold15 xmatch.xcell3.qy 0 {vdd}
vhold16 xmatch.xcell3.qyb 0 0
vhold17 xmatch.xcell4.qx 0 0
vhold18 xmatch.xcell4.qxb 0 {vdd}
vhold19 xmatch.xcell4.qy 0 {vdd}
vhold20 xmatch.xcell4.qyb 0 0
vhold21 xmatch.xcell5.qx 0 0
vhold22 xmatch.xcell5.qxb 0 {vdd}
vhold23 xmatch.xcell5.qy 0 {vdd}
vhold24 xmatch.xcell5.qyb 0 0
vhold25 xmatch.xcell6.qx 0 {vdd}
vhold26 xmatch.xcell6.qxb 0 0
vhold27 xmatch.xcell6.qy 0 0
vhold28 xmatch.xcell6.qyb 0 {vdd}
vhold29 xmatch.xcell7.qx 0 {vdd}
vhold30 xmatch.xcell7.qxb 0 0
vhold31 xmatch.xcell7.qy 0 0
vhold32 xmatch.xcell7.qyb 0 {vdd}
vhold33 xmatch.xcell8.qx 0 {vdd}
vhold34 xmatch.xcell8.qxb 0 0
vhold35 xmatch.xcell8.qy 0 0
vhold36 xmatch.xcell8.qyb 0 {vdd}
vhold37 xmatch.xcell9.qx 0 0
vhold38 xmatch.xcell9.qxb 0 {vdd}
vhold39 xmatch.xcell9.qy 0 {vdd}
vhold40 xmatch.xcell9.qyb 0 0
vhold41 xmatch.xcell10.qx 0 0
vhold42 xmatch.xcell10.qxb 0 {vdd}
vhold43 xmatch.xcell10.qy 0 {vdd}
vhold44 xmatch.xcell10.qyb 0 0
vhold45 xmatch.xcell11.qx 0 {vdd}
vhold46 xmatch.xcell11.qxb 0 0
vhold47 xmatch.xcell11.qy 0 0
vhold48 xmatch.xcell11.qyb 0 {vdd}
vhold49 xmatch.xcell12.qx 0 0
vhold50 xmatch.xcell12.qxb 0 {vdd}
vhold51 xmatch.xcell12.qy 0 {vdd}
vhold52 xmatch.xcell12.qyb 0 0
vhold53 xmatch.xcell13.qx 0 {vdd}
vhold54 xmatch.xcell13.qxb 0 0
vhold55 xmatch.xcell13.qy 0 0
vhold56 xmatch.xcell13.qyb 0 {vdd}
vhold57 xmatch.xcell14.qx 0 {vdd}
vhold58 xmatch.xcell14.qxb 0 0
vhold59 xmatch.xcell14.qy 0 0
vhold60 xmatch.xcell14.qyb 0 {vdd}
vhold61 xmatch.xcell15.qx 0 {vdd}
vhold62 xmatch.xcell15.qxb 0 0
vhold63 xmatch.xcell15.qy 0 0
vhold64 xmatch.xcell15.qyb 0 {vdd}
vhold65 xmiss.xcell0.qx 0 {vdd}
vhold66 xmiss.xcell0.qxb 0 0
vhold67 xmiss.xcell0.qy 0 0
vhold68 xmiss.xcell0.qyb 0 {vdd}
vhold69 xmiss.xcell1.qx 0 0
vhold70 xmiss.xcell1.qxb 0 {vdd}
vhold71 xmiss.xcell1.qy 0 {vdd}
vhold72 xmiss.xcell1.qyb 0 0
vhold73 xmiss.xcell2.qx 0 {vdd}
vhold74 xmiss.xcell2.qxb 0 0
vhold75 xmiss.xcell2.qy 0 0
vhold76 xmiss.xcell2.qyb 0 {vdd}
vhold77 xmiss.xcell3.qx 0 0
vhold78 xmiss.xcell3.qxb 0 {vdd}
vhold79 xmiss.xcell3.qy 0 {vdd}
vhold80 xmiss.xcell3.qyb 0 0
vhold81 xmiss.xcell4.qx 0 0
vhold82 xmiss.xcell4.qxb 0 {vdd}
vhold83 xmiss.xcell4.qy 0 {vdd}
vhold84 xmiss.xcell4.qyb 0 0
vhold85 xmiss.xcell5.qx 0 0
vhold86 xmiss.xcell5.qxb 0 {vdd}
vhold87 xmiss.xcell5.qy 0 {vdd}
vhold88 xmiss.xcell5.qyb 0 0
vhold89 xmiss.xcell6.qx 0 {vdd}
vhold90 xmiss.xcell6.qxb 0 0
vhold91 xmiss.xcell6.qy 0 0
vhold92 xmiss.xcell6.qyb 0 {vdd}
vhold93 xmiss.xcell7.qx 0 {vdd}
vhold94 xmiss.xcell7.qxb 0 0
vhold95 xmiss.xcell7.qy 0 0
vhold96 xmiss.xcell7.qyb 0 {vdd}
vhold97 xmiss.xcell8.qx 0 {vdd}
vhold98 xmiss.xcell8.qxb 0 0
vhold99 xmiss.xcell8.qy 0 0
vhold100 xmiss.xcell8.qyb 0 {vdd}
vhold101 xmiss.xcell9.qx 0 0
vhold102 xmiss.xcell9.qxb 0 {vdd}
vhold103 xmiss.xcell9.qy 0 {vdd}
vhold104 xmiss.xcell9.qyb 0 0
vhold105 xmiss.xcell10.qx 0 0
vhold106 xmiss.xcell10.qxb 0 {vdd}
vhold107 xmiss.xcell10.qy 0 {vdd}
vhold108 xmiss.xcell10.qyb 0 0
vhold109 xmiss.xcell11.qx 0 {vdd}
vhold110 xmiss.xcell11.qxb 0 0
vhold111 xmiss.xcell11.qy 0 0
vhold112 xmiss.xcell11.qyb 0 {vdd}
vhold113 xmiss.xcell12.qx 0 0
vhold114 xmiss.xcell12.qxb 0 {vdd}
vhold115 xmiss.xcell12.qy 0 {vdd}
vhold116 xmiss.xcell12.qyb 0 0
vhold117 xmiss.xcell13.qx 0 {vdd}
vhold118 xmiss.xcell13.qxb 0 0
vhold119 xmiss.xcell13.qy 0 0
vhold120 xmiss.xcell13.qyb 0 {vdd}
vhold121 xmiss.xcell14.qx 0 {vdd}
vhold122 xmiss.xcell14.qxb 0 0
vhold123 xmiss.xcell14.qy 0 0
vhold124 xmiss.xcell14.qyb 0 {vdd}
vhold125 xmiss.xcell15.qx 0 {vdd}
vhold126 xmiss.xcell15.qxb 0 0
vhold127 xmiss.xcell15.qy 0 0
vhold128 xmiss.xcell15.qyb 0 {vdd}

* REPLICA ROW
vmrep line ml_rep 0
xrep ml_rep vdd 0 replica_row

.control
set num_threads=1
dc vline 0 $VDD $STEP
let i_on = -i(vmon)
let i_off = -i(vmoff)
let i_match = -i(vmmatch)
let i_miss = -i(vmmiss)
let i_rep = -i(vmrep)
set wr_singlescale
set wr_vecnames
wrdata line_dc.dat i_on i_off i_match i_miss i_rep v(trip_on) v(vbp)

* CAPACITANCE
* The imaginary part of each fixture's current at 10 MHz, one bias point at a time
shell rm -f line_ac.dat
foreach bias $AC_POINTS
  alter vline dc = $bias
  ac lin 1 10meg 10meg
  let omega = 2 * 3.14159265358979 * 1e7
  let c_on = imag(i(vmon)) / omega
  let c_off = imag(i(vmoff)) / omega
  let c_match = imag(i(vmmatch)) / omega
  let c_miss = imag(i(vmmiss)) / omega
  let c_rep = imag(i(vmrep)) / omega
  echo "$bias $&c_on $&c_off $&c_match $&c_miss $&c_rep" >> line_ac.dat
end
.endc
.end
