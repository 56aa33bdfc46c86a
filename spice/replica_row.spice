* The wire estimate is the one of tcam_row. The extra load is a pfet gate,
* about 7 fF, which stays inverted while the line is below VDD - |Vtp|,
* that is over the whole range that the trip and DONE detectors watch.

.subckt replica_row ML VDD VSS

* MATCH LINE WIRE
cmlnear ML VSS 10.6f
rml ML mlfar 72
cmlfar mlfar VSS 8f

* DUMMY CELLS
xdummy0 ML VDD VSS tcam_dummy
xdummy1 ML VDD VSS tcam_dummy
xdummy2 ML VDD VSS tcam_dummy
xdummy3 ML VDD VSS tcam_dummy
xdummy4 ML VDD VSS tcam_dummy
xdummy5 ML VDD VSS tcam_dummy
xdummy6 ML VDD VSS tcam_dummy
xdummy7 ML VDD VSS tcam_dummy
xdummy8 mlfar VDD VSS tcam_dummy
xdummy9 mlfar VDD VSS tcam_dummy
xdummy10 mlfar VDD VSS tcam_dummy
xdummy11 mlfar VDD VSS tcam_dummy
xdummy12 mlfar VDD VSS tcam_dummy
xdummy13 mlfar VDD VSS tcam_dummy
xdummy14 mlfar VDD VSS tcam_dummy
xdummy15 mlfar VDD VSS tcam_dummy

* EXTRA LOAD
xload VDD ML VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1 m=1
.ends replica_row
